* ============================================================================
* whalepump.spice               dual-rail transfer-gate supply, top level
* ============================================================================
* The switch array is drawn, and its extraction carries the plate, well and
* strap loads. The wire loads below lie outside it and are estimated.

.subckt whalepump VDD VDRV VSS VPP VBB VREF CLK EN STBY REC_EN REG_OFF

* ----------------------------------------------------------------------------
* Phase sequencer, kit standard cells on VDD
* ----------------------------------------------------------------------------
Xseq CLK EN clk_ok vdd_ok STBY REC_EN REG_OFF vpp_high vbb_low gates_off cmp_clk
+ p_up1 p_dn1 p_up2 p_dn2 p_chg1 p_chg2 p_off1 p_off2 p_rec p_lock
+ n_up1 n_dn1 n_up2 n_dn2 n_gnd1 n_gnd2 n_out1 n_out2 n_rec park
+ VDD VSS sequencer

* ----------------------------------------------------------------------------
* Park on clock loss and low supply
* ----------------------------------------------------------------------------
Xclock_mon  CLK clk_ok VDD VSS clock_monitor
Xsupply_mon VREF vdd_ok VDD VSS supply_monitor
Xsense park pog1 pog2 nog1 nog2 gates_off VDD vh VBB VSS gate_sense
Xwells park pw1 pw2 VDD VSS well_park

* ----------------------------------------------------------------------------
* Bottom-plate drivers, on VDRV
* ----------------------------------------------------------------------------
Xdrv_p1 p_up1 p_dn1 pb1 VDRV VSS plate_driver
Xdrv_p2 p_up2 p_dn2 pb2 VDRV VSS plate_driver
* The VBB drivers fall about 0.5 ns later, because at start-up, with VBB
* near ground, their output switch has only VDD of gate drive and its shifter
* is slowest; a plate that falls first pushes its top plate below VBB.
Xdrv_n1 n_up1 n_dn1 nb1 VDRV VSS plate_driver wp=18 wn=6 ldn=2.5
Xdrv_n2 n_up2 n_dn2 nb2 VDRV VSS plate_driver wp=18 wn=6 ldn=2.5

* recycling gates, on VDRV so that their charge is counted against recycling
Xrec_p  p_rec prec prec_b VDRV VSS recycle_driver
Xrec_n  n_rec nrec nrec_b VDRV VSS recycle_driver

* ----------------------------------------------------------------------------
* Boosted drive and level shifters
* ----------------------------------------------------------------------------
Xboost p_lock vh VDD VPP VSS boost_supply

Xls_chg1 p_chg1 pcg1 VDD vh VSS level_shift_hi
Xls_chg2 p_chg2 pcg2 VDD vh VSS level_shift_hi
Xls_off1 p_off1 pog1 VDD vh VSS level_shift_hi
Xls_off2 p_off2 pog2 VDD vh VSS level_shift_hi

Xls_gnd1 n_gnd1 ngg1 VDD VBB VSS level_shift_lo
Xls_gnd2 n_gnd2 ngg2 VDD VBB VSS level_shift_lo
Xls_out1 n_out1 nog1 VDD VBB VSS level_shift_lo
Xls_out2 n_out2 nog2 VDD VBB VSS level_shift_lo

* ----------------------------------------------------------------------------
* Switch array with flying capacitors
* ----------------------------------------------------------------------------
Xcore pb1 pb2 nb1 nb2 pt1 pt2 nt1 nt2 pw1 pw2
+ pcg1 pcg2 pog1 pog2 ngg1 ngg2 nog1 nog2 prec prec_b nrec nrec_b
+ VPP VBB VDD VDRV VSS switch_array

* ----------------------------------------------------------------------------
* Sensing
* ----------------------------------------------------------------------------
Xdiv_p VPP fb_p VSS divider_vpp
Xdiv_n VREF fb_n VBB VSS divider_vbb

Xcmp_p cmp_clk fb_p VREF vpp_high VDD VSS comparator_n
Xcmp_n cmp_clk VSS fb_n vbb_low VDD VSS comparator_p

* ----------------------------------------------------------------------------
* Wire loads outside the switch array
* ----------------------------------------------------------------------------
* switch gate lines from the shifters to the core, about 150 um of metal 2
Cg_pcg1 pcg1 VSS 20f
Cg_pcg2 pcg2 VSS 20f
Cg_pog1 pog1 VSS 20f
Cg_pog2 pog2 VSS 20f
Cg_ngg1 ngg1 VSS 20f
Cg_ngg2 ngg2 VSS 20f
Cg_nog1 nog1 VSS 20f
Cg_nog2 nog2 VSS 20f

* divider taps
Cfb_p  fb_p  VSS  10f
Cfb_n  fb_n  VSS  10f

.ends whalepump
