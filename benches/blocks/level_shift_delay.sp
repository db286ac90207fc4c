level_shift_delay
* ============================================================================
* level_shift_delay.sp          shifter delays and idle current
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Every shifter has its own supplies so that its idle current can be read.

.param vhigh = 3.6
.param vlow  = -1.9

vdd1   vdd1_src  0         {vdd}
rdd1   vdd1_src  vdd1      1
vdd2   vdd2_src  0         {vdd}
rdd2   vdd2_src  vdd2      1
vdd3   vdd3_src  0         {vdd}
rdd3   vdd3_src  vdd3      1
vdd4   vdd4_src  0         {vdd}
rdd4   vdd4_src  vdd4      1
vh1    vh1_src   0         {vdd}
rh1    vh1_src   vh1       1
vh2    vh2_src   0         {vhigh}
rh2    vh2_src   vh2       1
vb3    vb3_src   0         0
rb3    vb3_src   vbb3      1
vb4    vb4_src   0         {vlow}
rb4    vb4_src   vbb4      1

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------

vin    in_src    0  pwl(0 0  5n 0 5.3n {vdd}  25n {vdd} 25.3n 0  45n 0 45.3n {vdd})
rin    in_src    in        100

* ----------------------------------------------------------------------------
* Shifters and switch-gate loads
* ----------------------------------------------------------------------------

xhi1   in  out1  vdd1 vh1  0   level_shift_hi
xhi2   in  out2  vdd2 vh2  0   level_shift_hi
xlo3   in  out3  vdd3 vbb3 0   level_shift_lo
xlo4   in  out4  vdd4 vbb4 0   level_shift_lo
cl1    out1      0         1p
cl2    out2      0         1p
cl3    out3      0         0.6p
cl4    out4      0         0.6p

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Delays run from the input at half VDD to the output at half its own swing.
* Idle current is the largest supply current averaged over 3 ns, 15 ns after
* either input edge.

.control
set num_threads=1
save v(in) v(vdd1) v(vh1_src) v(vh2_src) v(vb4_src) v(out1) v(out2) v(out3) v(out4) i(vdd1) i(vdd2) i(vdd3) i(vdd4) i(vh1) i(vh2) i(vb3) i(vb4)
tran 5p 60n 0 20p

meas tran vs find v(vdd1) at=1n
meas tran vh find v(vh1_src) at=1n
meas tran vhh find v(vh2_src) at=1n
meas tran vbl find v(vb4_src) at=1n
let th1 = 0.5*vh
let th2 = 0.5*vhh
let th3 = 0.5*vs
let th4 = 0.5*(vs + vbl)

meas tran tir when v(in)=0.5*vs rise=1
meas tran tif when v(in)=0.5*vs fall=1
meas tran o1r when v(out1)=th1 rise=1
meas tran o1f when v(out1)=th1 fall=1
meas tran o2r when v(out2)=th2 rise=1
meas tran o2f when v(out2)=th2 fall=1
meas tran o3r when v(out3)=th3 rise=1
meas tran o3f when v(out3)=th3 fall=1
meas tran o4r when v(out4)=th4 rise=1
meas tran o4f when v(out4)=th4 fall=1

let d1r = (o1r - tir)*1e9
let d1f = (o1f - tif)*1e9
let d2r = (o2r - tir)*1e9
let d2f = (o2f - tif)*1e9
let d3r = (o3r - tir)*1e9
let d3f = (o3f - tif)*1e9
let d4r = (o4r - tir)*1e9
let d4f = (o4f - tif)*1e9
echo "hi_vdd_rise_ns = $&d1r"
echo "hi_vdd_fall_ns = $&d1f"
echo "hi_36_rise_ns = $&d2r"
echo "hi_36_fall_ns = $&d2f"
echo "lo_0_rise_ns = $&d3r"
echo "lo_0_fall_ns = $&d3f"
echo "lo_19_rise_ns = $&d4r"
echo "lo_19_fall_ns = $&d4f"
let hid = max(max(d1r, d1f), max(d2r, d2f))
let lod = max(max(d3r, d3f), max(d4r, d4f))
echo "hi_delay_ns = $&hid"
echo "lo_delay_ns = $&lod"

* idle current, output high then output low
meas tran a1 avg i(vh1) from=20n to=23n
meas tran a2 avg i(vh2) from=20n to=23n
meas tran a3 avg i(vdd1) from=20n to=23n
meas tran a4 avg i(vdd2) from=20n to=23n
meas tran b1 avg i(vh1) from=40n to=43n
meas tran b2 avg i(vh2) from=40n to=43n
meas tran b3 avg i(vdd1) from=40n to=43n
meas tran b4 avg i(vdd2) from=40n to=43n
let hia = max(max(abs(a1), abs(a2)), max(abs(a3), abs(a4)))
let hib = max(max(abs(b1), abs(b2)), max(abs(b3), abs(b4)))
let hist = max(hia, hib)*1e6
meas tran c1 avg i(vb3) from=20n to=23n
meas tran c2 avg i(vb4) from=20n to=23n
meas tran c3 avg i(vdd3) from=20n to=23n
meas tran c4 avg i(vdd4) from=20n to=23n
meas tran e1 avg i(vb3) from=40n to=43n
meas tran e2 avg i(vb4) from=40n to=43n
meas tran e3 avg i(vdd3) from=40n to=43n
meas tran e4 avg i(vdd4) from=40n to=43n
let loa = max(max(abs(c1), abs(c2)), max(abs(c3), abs(c4)))
let lob = max(max(abs(e1), abs(e2)), max(abs(e3), abs(e4)))
let lost = max(loa, lob)*1e6
echo "hi_static_ua = $&hist"
echo "lo_static_ua = $&lost"
.endc

.end
