* ============================================================================
* bench_common.inc              supplies, clock, loads and the generator
* ============================================================================
* Each top-level deck sets iload and drives EN, STBY, REC_EN and REG_OFF.

* supplies through 1 ohm
Vvdd   vdd_src   0  {vdd}
Rvdd   vdd_src   vdd   1
Vvdrv  vdrv_src  0  {vdd}
Rvdrv  vdrv_src  vdrv  1

* reference through 1 kohm
Vvref  vref_src  0  {vref}
Rvref  vref_src  vref  1k

* 40 MHz slot clock through 100 ohm, 0.3 ns edges
Vclk   clk_src   0  pulse(0 {vdd} 0 0.3n 0.3n 12.2n 25n)
Rclk   clk_src   clk   100

* rail loads
Cvpp   vpp  0  200p
Cvbb   vbb  0  200p
Ivpp   vpp  0  {iload}
Ivbb   0  vbb  {iload}

Xdut vdd vdrv 0 vpp vbb vref clk en stby rec_en reg_off whalepump
.include cells/whalepump.spice
.include benches/supply_monitor_nodeset.inc
