// ============================================================================
// sequencer_reset_tb.sv        unknown outputs of the model around EN low
// ============================================================================

`timescale 1ns / 1ps

module sequencer_reset_tb;

  // --------------------------------------------------------------------------
  // Clock, inputs and models
  // --------------------------------------------------------------------------
  // The main model sees EN unknown until 1 ns and low after it. A second
  // model has EN low from time zero with no edge on it, so the RTL resets it
  // only at the first clock edge, and it is checked from one clock period.

  localparam real PERIOD      = 25.0;
  localparam real HALF        = 12.5;
  localparam real COLD_CHECKS = PERIOD;

  logic clk     = 1'b0;
  logic en;
  logic en_cold = 1'b0;
  logic stby    = 1'b0;
  logic rec_en  = 1'b1;
  logic reg_off = 1'b0;
  real  vdd     = 1.8;
  real  vref    = 1.2;
  real  i_vpp   = 50e-6;
  real  i_vbb   = 50e-6;

  always #(HALF) clk = ~clk;

  logic [21:0] outputs, outputs_cold;

  model_outputs dut  (.clk (clk), .en (en), .stby (stby), .rec_en (rec_en), .reg_off (reg_off),
                      .vdd (vdd), .vref (vref), .i_vpp (i_vpp), .i_vbb (i_vbb), .outputs (outputs));

  model_outputs cold (.clk (clk), .en (en_cold), .stby (stby), .rec_en (rec_en), .reg_off (reg_off),
                      .vdd (vdd), .vref (vref), .i_vpp (i_vpp), .i_vbb (i_vbb), .outputs (outputs_cold));

  function automatic string output_name(input int bit_index);
    string names [22] = '{"vpp_high", "vbb_low", "cmp_clk", "p_up1", "p_dn1", "p_up2",
                          "p_dn2", "p_chg1", "p_chg2", "p_off1", "p_off2", "p_rec", "p_lock",
                          "n_up1", "n_dn1", "n_up2", "n_dn2", "n_gnd1", "n_gnd2", "n_out1",
                          "n_out2", "n_rec"};
    return names[21 - bit_index];
  endfunction

  // park state of the sequencer outputs, comparators excluded
  localparam logic [19:0] PARK = 20'b0_0101_1111_00_1010_1100_0;

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------
  // Every output bit is checked 1 ps after any change of an output or of EN,
  // 1 ps after each clock edge, and, while EN is low, every 0.5 ns.

  int  failures       = 0;
  int  reset_unknowns = 0;
  int  checks         = 0;
  real en_fall_time   = 1.0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("FAIL %0.3f ns: %s", $realtime, message);
  endtask

  task automatic check_word(input string which, input logic [21:0] word);
    checks++;
    if ($isunknown(word))
      for (int bit_index = 0; bit_index < 22; bit_index++)
        if ($isunknown(word[bit_index])) begin
          reset_unknowns++;
          if (reset_unknowns <= 20)
            $display("UNKNOWN %0.3f ns: %s %s is %b", $realtime, which,
                     output_name(bit_index), word[bit_index]);
        end
  endtask

  task automatic check_outputs;
    if ($realtime >= en_fall_time + 0.001) begin
      check_word("main", outputs);
      if (en === 1'b0 && outputs[19:0] !== PARK)
        fail($sformatf("park state wrong with EN low: %b", outputs[19:0]));
    end
    if ($realtime >= COLD_CHECKS) begin
      check_word("cold", outputs_cold);
      if (outputs_cold[19:0] !== PARK)
        fail($sformatf("cold model left the park state: %b", outputs_cold[19:0]));
    end
  endtask

  always @(outputs or outputs_cold or en) begin
    #0.001;
    check_outputs();
  end

  always @(clk) begin
    #0.001;
    check_outputs();
  end

  always @(negedge en) begin
    en_fall_time = $realtime;
    while (en === 1'b0) begin
      #0.001;
      check_outputs();
      #0.499;
    end
  end

  // --------------------------------------------------------------------------
  // Scenario
  // --------------------------------------------------------------------------
  // EN falls at each period of the slot cycle, in fast mode (4 periods) and
  // in standby (16 periods), at offsets from the rising clock edge that
  // include both edges themselves. EN falls by a nonblocking assignment, so
  // a check that runs at the same instant still sees it high.

  real offsets [8] = '{0.0, 0.001, 3.0, 12.499, 12.5, 12.501, 20.0, 24.999};
  int  falls            = 0;
  int  falls_standby    = 0;
  int  falls_recycling  = 0;

  task automatic release_and_fall(input int position, input real offset);
    @(posedge clk) #4 en = 1'b1;
    repeat (40 + position) @(posedge clk);
    #(offset);
    if (stby) falls_standby++;
    if (outputs[10] || outputs[0]) falls_recycling++;
    en <= 1'b0;
    falls++;
    repeat (3) @(posedge clk);
  endtask

  initial begin
    #1 en = 1'b0;
    repeat (4) @(posedge clk);

    // rails to target, so that recycling is armed in later releases
    @(posedge clk) #4 en = 1'b1;
    repeat (200) @(posedge clk);
    en = 1'b0;
    repeat (3) @(posedge clk);

    // fast mode
    for (int position = 0; position < 4; position++)
      foreach (offsets[index]) release_and_fall(position, offsets[index]);

    // standby
    stby = 1'b1;
    for (int position = 0; position < 16; position++)
      foreach (offsets[index]) release_and_fall(position, offsets[index]);

    if (falls_standby == 0)   fail("no EN fall in standby");
    if (falls_recycling == 0) fail("no EN fall while recycling");

    $display("reset_checks = %0d", checks);
    $display("en_falls = %0d", falls);
    $display("en_falls_standby = %0d", falls_standby);
    $display("en_falls_recycling = %0d", falls_recycling);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule

// ============================================================================
// Model with its logic outputs in one word
// ============================================================================

module model_outputs (
  input  logic        clk,
  input  logic        en,
  input  logic        stby,
  input  logic        rec_en,
  input  logic        reg_off,
  input  real         vdd,
  input  real         vref,
  input  real         i_vpp,
  input  real         i_vbb,
  output logic [21:0] outputs
);

  whalepump_model model (
    .clk      (clk),
    .en       (en),
    .stby     (stby),
    .rec_en   (rec_en),
    .reg_off  (reg_off),
    .vdd      (vdd),
    .vref     (vref),
    .i_vpp    (i_vpp),
    .i_vbb    (i_vbb),
    .vpp      (),
    .vbb      (),
    .vpp_high (outputs[21]),
    .vbb_low  (outputs[20]),
    .cmp_clk  (outputs[19]),
    .p_up1    (outputs[18]), .p_dn1  (outputs[17]), .p_up2  (outputs[16]), .p_dn2  (outputs[15]),
    .p_chg1   (outputs[14]), .p_chg2 (outputs[13]), .p_off1 (outputs[12]), .p_off2 (outputs[11]),
    .p_rec    (outputs[10]), .p_lock (outputs[9]),
    .n_up1    (outputs[8]),  .n_dn1  (outputs[7]),  .n_up2  (outputs[6]),  .n_dn2  (outputs[5]),
    .n_gnd1   (outputs[4]),  .n_gnd2 (outputs[3]),  .n_out1 (outputs[2]),  .n_out2 (outputs[1]),
    .n_rec    (outputs[0])
  );

endmodule
