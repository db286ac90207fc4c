// ============================================================================
// whalepump_model_tb.sv        start-up, load steps and modes of the model
// ============================================================================

`timescale 1ns / 1ps

module whalepump_model_tb;

  // --------------------------------------------------------------------------
  // Bench conditions
  // --------------------------------------------------------------------------
  // VDD comes from +vdd, as the corner sets it. EN rises at 50 ns with both
  // rails at zero, as in the transistor start-up.

  real  vdd   = 1.8;
  real  vref  = 1.2;
  real  i_vpp = 50e-6;
  real  i_vbb = 50e-6;
  logic clk   = 1'b0;   // rises with the benches' clock, mid-way up its 0.3 ns edge
  logic en    = 1'b0;
  logic stby  = 1'b0;
  logic rec_en  = 1'b1;
  logic reg_off = 1'b0;
  real  vpp, vbb;
  string trace_name = "model_trace.dat";
  int   trace;

  initial forever begin
    #0.15 clk = 1'b1;
    #12.5 clk = 1'b0;
    #12.35;
  end

  whalepump_model dut (
    .clk      (clk),
    .en       (en),
    .stby     (stby),
    .rec_en   (rec_en),
    .reg_off  (reg_off),
    .vdd      (vdd),
    .vref     (vref),
    .i_vpp    (i_vpp),
    .i_vbb    (i_vbb),
    .vpp      (vpp),
    .vbb      (vbb),
    .vpp_high (),
    .vbb_low  (),
    .clk_ok   (), .vdd_ok (), .gates_off (),
    .cmp_clk  (),
    .p_up1    (), .p_dn1  (), .p_up2  (), .p_dn2  (),
    .p_chg1   (), .p_chg2 (), .p_off1 (), .p_off2 (),
    .p_rec    (), .p_lock (),
    .n_up1    (), .n_dn1  (), .n_up2  (), .n_dn2  (),
    .n_gnd1   (), .n_gnd2 (), .n_out1 (), .n_out2 (),
    .n_rec    (), .park   ()
  );

  // --------------------------------------------------------------------------
  // Trace every 2.5 ns, between the model's own updates
  // --------------------------------------------------------------------------

  initial begin
    #1.25;
    forever begin
      $fdisplay(trace, "%.5e %.6f %.6f %.3e %.3e %0d %0d %0d %0d",
                $realtime * 1e-9, vpp, vbb, i_vpp, i_vbb, en, stby, rec_en, reg_off);
      #2.5;
    end
  end

  // --------------------------------------------------------------------------
  // Scenario
  // --------------------------------------------------------------------------

  task automatic set_loads(input real current);
    i_vpp = current;
    i_vbb = current;
  endtask

  initial begin
    void'($value$plusargs("vdd=%g", vdd));
    void'($value$plusargs("vref=%g", vref));
    void'($value$plusargs("trace=%s", trace_name));
    trace = $fopen(trace_name, "w");
    $fdisplay(trace, "time vpp vbb i_vpp i_vbb en stby rec_en reg_off");

    // start-up and regulation, 50 uA
    #50 en = 1'b1;
    #3950;

    // load steps 50 to 0 uA and back
    set_loads(0.0);
    #1000;
    set_loads(50e-6);
    #3000;

    // standby with 5 uA loads
    set_loads(5e-6);
    #1000;
    stby = 1'b1;
    #5000;
    stby = 1'b0;
    set_loads(50e-6);
    #2000;

    // recycling off, then regulation off
    rec_en = 1'b0;
    #1000;
    rec_en  = 1'b1;
    reg_off = 1'b1;
    #1000;
    reg_off = 1'b0;
    #2000;

    // disable with the rails charged
    en = 1'b0;
    #2000;

    $fclose(trace);
    $finish;
  end

endmodule
