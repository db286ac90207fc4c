plate_driver_gap
* ============================================================================
* plate_driver_gap.sp           antiphase drivers with a recycling gate
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vsa    supply_a  0         {vdd}
rsa    supply_a  vdrv_a    1
vsb    supply_b  0         {vdd}
rsb    supply_b  vdrv_b    1
vsr    supply_r  0         {vdd}
rsr    supply_r  vdrv_r    1
vtop   top       0         0

* ----------------------------------------------------------------------------
* Sequencer outputs, 25 ns slots
* ----------------------------------------------------------------------------
* Slots 1, 3 and 5 recycle. The sequencer floats both drivers on the same
* mid-slot edge that raises the recycling request, and drives the new levels
* when the request falls. Slot 7 holds the drivers, and at 200 ns each driver
* goes straight from one rail to the other.
.param t1 = 0.3n
vupa   up_a_src  0  pwl(0 0  50n 0 {50n+t1} {vdd}  87.5n {vdd} {87.5n+t1} 0
+                       150n 0 {150n+t1} {vdd}  200n {vdd} {200n+t1} 0)
vdna   dn_a_src  0  pwl(0 {vdd}  37.5n {vdd} {37.5n+t1} 0  100n 0 {100n+t1} {vdd}
+                       137.5n {vdd} {137.5n+t1} 0  200n 0 {200n+t1} {vdd})
vupb   up_b_src  0  pwl(0 {vdd}  37.5n {vdd} {37.5n+t1} 0  100n 0 {100n+t1} {vdd}
+                       137.5n {vdd} {137.5n+t1} 0  200n 0 {200n+t1} {vdd})
vdnb   dn_b_src  0  pwl(0 0  50n 0 {50n+t1} {vdd}  87.5n {vdd} {87.5n+t1} 0
+                       150n 0 {150n+t1} {vdd}  200n {vdd} {200n+t1} 0)
vrec   rec_src   0  pwl(0 0  37.5n 0 {37.5n+t1} {vdd}  50n {vdd} {50n+t1} 0
+                       87.5n 0 {87.5n+t1} {vdd}  100n {vdd} {100n+t1} 0
+                       137.5n 0 {137.5n+t1} {vdd}  150n {vdd} {150n+t1} 0)
rupa   up_a_src  up_a      100
rdna   dn_a_src  dn_a      100
rupb   up_b_src  up_b      100
rdnb   dn_b_src  dn_b      100
rrec   rec_src   rec       100

* ----------------------------------------------------------------------------
* Drivers
* ----------------------------------------------------------------------------
* The zero-volt sources only measure the charge each driver puts on its plate.

xda    up_a dn_a drive_a vdrv_a 0  plate_driver
xdb    up_b dn_b drive_b vdrv_b 0  plate_driver
vouta  drive_a   plate_a   0
voutb  drive_b   plate_b   0

* ----------------------------------------------------------------------------
* Recycling gate
* ----------------------------------------------------------------------------

xrd    rec    rec_n rec_p vdrv_r 0  recycle_driver
xtgn   plate_a rec_n plate_b 0      sky130_fd_pr__nfet_01v8 w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtgp   plate_a rec_p plate_b vdrv_r sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ----------------------------------------------------------------------------
* Flying capacitors and bottom-plate parasitics
* ----------------------------------------------------------------------------

xca1   top    plate_a sky130_fd_pr__cap_mim_m3_1 w=30 l=29
xca2   top    plate_a sky130_fd_pr__cap_mim_m3_1 w=30 l=29
xca3   top    plate_a sky130_fd_pr__cap_mim_m3_1 w=30 l=29
xca4   top    plate_a sky130_fd_pr__cap_mim_m3_1 w=30 l=29
xca5   top    plate_a sky130_fd_pr__cap_mim_m3_1 w=30 l=29
xca6   top    plate_a sky130_fd_pr__cap_mim_m3_1 w=30 l=29
xca7   top    plate_a sky130_fd_pr__cap_mim_m3_1 w=30 l=29
xca8   top    plate_a sky130_fd_pr__cap_mim_m3_1 w=30 l=29
xca9   top    plate_a sky130_fd_pr__cap_mim_m3_1 w=30 l=29
xca10  top    plate_a sky130_fd_pr__cap_mim_m3_1 w=30 l=29
xca11  top    plate_a sky130_fd_pr__cap_mim_m3_1 w=30 l=29
xca12  top    plate_a sky130_fd_pr__cap_mim_m3_1 w=30 l=29
xca13  top    plate_a sky130_fd_pr__cap_mim_m3_1 w=30 l=29
xca14  top    plate_a sky130_fd_pr__cap_mim_m3_1 w=30 l=29
xca15  top    plate_a sky130_fd_pr__cap_mim_m3_1 w=30 l=29
xca16  top    plate_a sky130_fd_pr__cap_mim_m3_1 w=30 l=29
xca17  top    plate_a sky130_fd_pr__cap_mim_m3_1 w=30 l=29
cpa    plate_a   0         3p

xcb1   top    plate_b sky130_fd_pr__cap_mim_m3_1 w=30 l=29
xcb2   top    plate_b sky130_fd_pr__cap_mim_m3_1 w=30 l=29
xcb3   top    plate_b sky130_fd_pr__cap_mim_m3_1 w=30 l=29
xcb4   top    plate_b sky130_fd_pr__cap_mim_m3_1 w=30 l=29
xcb5   top    plate_b sky130_fd_pr__cap_mim_m3_1 w=30 l=29
xcb6   top    plate_b sky130_fd_pr__cap_mim_m3_1 w=30 l=29
xcb7   top    plate_b sky130_fd_pr__cap_mim_m3_1 w=30 l=29
xcb8   top    plate_b sky130_fd_pr__cap_mim_m3_1 w=30 l=29
xcb9   top    plate_b sky130_fd_pr__cap_mim_m3_1 w=30 l=29
xcb10  top    plate_b sky130_fd_pr__cap_mim_m3_1 w=30 l=29
xcb11  top    plate_b sky130_fd_pr__cap_mim_m3_1 w=30 l=29
xcb12  top    plate_b sky130_fd_pr__cap_mim_m3_1 w=30 l=29
xcb13  top    plate_b sky130_fd_pr__cap_mim_m3_1 w=30 l=29
xcb14  top    plate_b sky130_fd_pr__cap_mim_m3_1 w=30 l=29
xcb15  top    plate_b sky130_fd_pr__cap_mim_m3_1 w=30 l=29
xcb16  top    plate_b sky130_fd_pr__cap_mim_m3_1 w=30 l=29
xcb17  top    plate_b sky130_fd_pr__cap_mim_m3_1 w=30 l=29
cpb    plate_b   0         3p

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* A gate is taken as conducting once it is more than 0.3 V away from its off
* rail (final gates, recycling nmos gate rec_n, recycling pmos gate rec_p).

.control
set num_threads=1
save v(up_a) v(dn_a) v(rec) v(plate_a) v(plate_b) v(rec_n) v(rec_p) v(xda.pg) v(xda.ng) v(xdb.pg) v(xdb.ng) i(vsa) i(vsr) i(vouta) v(vdrv_a)
tran 10p 250n 0 50p

let vsup = v(vdrv_a)
meas tran vs find vsup at=20n
let von = 0.3
let voff = vs - 0.3

let pga = vs - v(xda.pg)
let pgb = vs - v(xdb.pg)
let nga = v(xda.ng)
let ngb = v(xdb.ng)
let recp = vs - v(rec_p)
let recn = v(rec_n)

* break, slot 3
meas tran off1 when pga=0.3 fall=1 from=86n
meas tran off2 when ngb=0.3 fall=1 from=86n
meas tran recon1 when recp=0.3 rise=1 from=86n
meas tran recon2 when recn=0.3 rise=1 from=86n
let brk = (min(recon1, recon2) - max(off1, off2))*1e9
echo "gap_break_ns = $&brk"

* make, slots 2, 4 and 6
meas tran mk1r when recn=0.3 fall=1 from=49n
meas tran mk1d when pga=0.3 rise=1 from=49n
meas tran mk1e when ngb=0.3 rise=1 from=49n
meas tran mk2r when recn=0.3 fall=1 from=99n
meas tran mk2d when pgb=0.3 rise=1 from=99n
meas tran mk2e when nga=0.3 rise=1 from=99n
let mk1 = min(mk1d, mk1e) - mk1r
let mk2 = min(mk2d, mk2e) - mk2r
let mk = min(mk1, mk2)*1e9
echo "gap_make_ns = $&mk"

* turn-on and turn-off delays
meas tran tin1 when v(up_a)=0.5*vs rise=1 from=49n
meas tran tin2 when v(dn_a)=0.5*vs rise=1 from=99n
meas tran tin3 when v(up_a)=0.5*vs fall=1 from=86n
meas tran tin4 when v(dn_a)=0.5*vs fall=1 from=136n
meas tran tnd when nga=0.3 fall=1 from=136n
let tonmax = max(mk1d - tin1, mk2e - tin2)*1e9
let tonmin = min(mk1d - tin1, mk2e - tin2)*1e9
let toff = max(off1 - tin3, tnd - tin4)*1e9
echo "ton_min_ns = $&tonmin"
echo "ton_max_ns = $&tonmax"
echo "toff_ns = $&toff"

* full edges without recycling, 10 to 90 percent
* edge_done_ns runs from the UP or DN edge to 90 percent of the swing.
meas tran r10 when v(plate_b)=0.1*vs rise=1 from=199n
meas tran r90 when v(plate_b)=0.9*vs rise=1 from=199n
meas tran f10 when v(plate_a)=0.9*vs fall=1 from=199n
meas tran f90 when v(plate_a)=0.1*vs fall=1 from=199n
meas tran tin5 when v(up_a)=0.5*vs fall=1 from=199n
let er = (r90 - r10)*1e9
let ef = (f90 - f10)*1e9
let edge = max(er, ef)
let done = (max(r90, f90) - tin5)*1e9
echo "edge_rise_ns = $&er"
echo "edge_fall_ns = $&ef"
echo "edge_ns = $&edge"
echo "edge_done_ns = $&done"

* recycled edge, mid-rail to 90 percent
meas tran h90 when v(plate_a)=0.9*vs rise=1 from=50n
let hdone = (h90 - tin1)*1e9
echo "edge_half_done_ns = $&hdone"

* plate slope while driven
let sa = abs(deriv(v(plate_a)))
let sb = abs(deriv(v(plate_b)))
meas tran s1 max sa from=50n to=75n
meas tran s2 max sb from=50n to=75n
meas tran s3 max sa from=100n to=125n
meas tran s4 max sb from=100n to=125n
meas tran s5 max sa from=200n to=225n
meas tran s6 max sb from=200n to=225n
let slope = max(max(max(s1, s2), max(s3, s4)), max(s5, s6))*1e-9
echo "slope_peak_vpns = $&slope"
let srise = s6*1e-9
let sfall = s5*1e-9
echo "slope_rise_vpns = $&srise"
echo "slope_fall_vpns = $&sfall"

* plate level after recycling
meas tran vma find v(plate_a) at=99.7n
meas tran vmb find v(plate_b) at=99.7n
let vmid = 0.5*(vma + vmb)
let vsplit = abs(vma - vmb)*1e3
echo "vmid_v = $&vmid"
echo "vsplit_mv = $&vsplit"

* chain charge of driver a over one recycled cycle
* Supply charge over 45 to 145 ns less the charge driver a puts out while it
* pulls its plate up. Junction charge of the drain stays in the chain figure.
let isup = -i(vsa)
let iout = i(vouta)
meas tran qsup integ isup from=45n to=145n
meas tran qout integ iout from=45n to=100n
let qchain = (qsup - qout)*1e12
let qtot = qsup*1e12
echo "qdrv_pc = $&qtot"
echo "qchain_pc = $&qchain"

* leakage of driver a, plate held low
meas tran ilo avg isup from=240n to=249n
let ileak = ilo*1e6
echo "ileak_ua = $&ileak"

* recycling gate charge per event
let irec = -i(vsr)
meas tran qrec integ irec from=80n to=105n
let qrecpc = qrec*1e12
echo "qrec_pc = $&qrecpc"
.endc

.end
