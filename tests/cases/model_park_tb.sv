// ============================================================================
// model_park_tb.sv             model monitors and rails through a park
// ============================================================================

`timescale 1ns / 1ps

module model_park_tb;

  logic clk  = 1'b0;
  bit   held = 1'b0;
  logic en   = 1'b0;
  real  vdd  = 1.8;
  real  vpp, vbb;
  logic clk_ok, vdd_ok, gates_off, park;
  real  stop_edge, park_time, vpp_start, vbb_start, vdd_falling, vdd_rising;

  always #12.5 if (!held) clk = ~clk;

  whalepump_model dut (
    .clk (clk), .en (en), .stby (1'b0), .rec_en (1'b1), .reg_off (1'b0),
    .vdd (vdd), .vref (1.2), .i_vpp (50e-6), .i_vbb (50e-6),
    .vpp (vpp), .vbb (vbb), .vpp_high (), .vbb_low (), .clk_ok (clk_ok), .vdd_ok (vdd_ok),
    .gates_off (gates_off), .cmp_clk (),
    .p_up1 (), .p_dn1 (), .p_up2 (), .p_dn2 (), .p_chg1 (), .p_chg2 (),
    .p_off1 (), .p_off2 (), .p_rec (), .p_lock (), .n_up1 (), .n_dn1 (),
    .n_up2 (), .n_dn2 (), .n_gnd1 (), .n_gnd2 (), .n_out1 (), .n_out2 (),
    .n_rec (), .park (park)
  );

  always @(posedge park) park_time = $realtime;
  always @(negedge vdd_ok) vdd_falling = vdd;
  always @(posedge vdd_ok) vdd_rising = vdd;

  initial begin
    #50 en = 1'b1;
    #3000;

    // clock stopped low
    @(negedge clk);
    stop_edge = $realtime;
    held      = 1'b1;
    @(negedge clk_ok);
    $display("clock_timeout_ns = %.4f", $realtime - stop_edge);
    @(posedge gates_off);
    $display("park_after_clock_ns = %.4f", park_time - stop_edge);
    $display("gates_off_delay_ns = %.4f", $realtime - park_time);

    // rails under their loads alone, VPP above VDD
    vpp_start = vpp;
    vbb_start = vbb;
    #500;
    $display("vpp_start_v = %.6f", vpp_start);
    $display("vbb_start_v = %.6f", vbb_start);
    $display("vpp_end_v = %.6f", vpp);
    $display("vbb_end_v = %.6f", vbb);
    $display("park_during_stop = %0d", park);
    held = 1'b0;
    #2000;

    // supply ramped down and up at 1 mV per 10 ns
    while (vdd > 1.5) #10 vdd = vdd - 0.001;
    $display("park_at_low_supply = %0d", park);
    while (vdd < 1.8) #10 vdd = vdd + 0.001;
    $display("vdd_falling_v = %.4f", vdd_falling);
    $display("vdd_rising_v = %.4f", vdd_rising);
    #200;
    $display("park_after_supply = %0d", park);
    $finish;
  end

endmodule
