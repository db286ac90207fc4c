// ============================================================================
// model_open_circuit_tb.sv     model with regulation held off at full load
// ============================================================================

`timescale 1ns / 1ps

module model_open_circuit_tb;

  logic clk = 1'b0;
  logic en  = 1'b0;
  real  vpp, vbb;
  real  vpp_low = 10.0, vpp_high = -10.0, vbb_low = 10.0, vbb_high = -10.0;

  always #12.5 clk = ~clk;

  whalepump_model dut (
    .clk (clk), .en (en), .stby (1'b0), .rec_en (1'b1), .reg_off (1'b1),
    .vdd (1.8), .vref (1.2), .i_vpp (50e-6), .i_vbb (50e-6),
    .vpp (vpp), .vbb (vbb), .vpp_high (), .vbb_low (), .clk_ok (), .vdd_ok (),
    .gates_off (), .cmp_clk (),
    .p_up1 (), .p_dn1 (), .p_up2 (), .p_dn2 (), .p_chg1 (), .p_chg2 (),
    .p_off1 (), .p_off2 (), .p_rec (), .p_lock (), .n_up1 (), .n_dn1 (),
    .n_up2 (), .n_dn2 (), .n_gnd1 (), .n_gnd2 (), .n_out1 (), .n_out2 (),
    .n_rec (), .park ()
  );

  // extremes over the last microsecond, 3 ns after each clock edge
  always @(clk)
    if ($realtime > 7000) begin
      #3;
      if (vpp < vpp_low)  vpp_low  = vpp;
      if (vpp > vpp_high) vpp_high = vpp;
      if (vbb < vbb_low)  vbb_low  = vbb;
      if (vbb > vbb_high) vbb_high = vbb;
    end

  initial begin
    #50 en = 1'b1;
    #7950;
    $display("vpp_low = %.6f", vpp_low);
    $display("vpp_high = %.6f", vpp_high);
    $display("vbb_low = %.6f", vbb_low);
    $display("vbb_high = %.6f", vbb_high);
    $finish;
  end

endmodule
