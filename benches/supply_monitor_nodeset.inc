* ============================================================================
* supply_monitor_nodeset.inc    supply monitor strings at their DC levels
* ============================================================================

* From a zero guess the operating-point search can drive a res_xhigh_po body
* out of range, which voids the run. The divider is 11.33 units with the tap
* 8.5 units up, and the bias string drops from VDD to its NMOS diode.
.nodeset v(xdut.xsupply_mon.nu1)={vdd*10.3333/11.3333}
+ v(xdut.xsupply_mon.nu2)={vdd*9.3333/11.3333}
+ v(xdut.xsupply_mon.tap)={vdd*8.5/11.3333}
+ v(xdut.xsupply_mon.nl1)={vdd*7.5/11.3333} v(xdut.xsupply_mon.nl2)={vdd*6.5/11.3333}
+ v(xdut.xsupply_mon.nl3)={vdd*5.5/11.3333} v(xdut.xsupply_mon.nl4)={vdd*4.5/11.3333}
+ v(xdut.xsupply_mon.nl5)={vdd*3.5/11.3333} v(xdut.xsupply_mon.nl6)={vdd*2.5/11.3333}
+ v(xdut.xsupply_mon.nl7)={vdd*1.5/11.3333} v(xdut.xsupply_mon.nl8)={vdd*0.5/11.3333}
+ v(xdut.xsupply_mon.rb1)={vdd-1*(vdd-0.5)/8} v(xdut.xsupply_mon.rb2)={vdd-2*(vdd-0.5)/8}
+ v(xdut.xsupply_mon.rb3)={vdd-3*(vdd-0.5)/8} v(xdut.xsupply_mon.rb4)={vdd-4*(vdd-0.5)/8}
+ v(xdut.xsupply_mon.rb5)={vdd-5*(vdd-0.5)/8} v(xdut.xsupply_mon.rb6)={vdd-6*(vdd-0.5)/8}
+ v(xdut.xsupply_mon.rb7)={vdd-7*(vdd-0.5)/8} v(xdut.xsupply_mon.nbias)=0.5
