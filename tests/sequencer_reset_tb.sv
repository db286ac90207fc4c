// ============================================================================
// sequencer_reset_tb.sv        unknown outputs of the model around each park
// ============================================================================

`timescale 1ns / 1ps

module sequencer_reset_tb;

  // --------------------------------------------------------------------------
  // Clock, inputs and models
  // --------------------------------------------------------------------------
  // The main model sees EN unknown until 1 ns and low after it. A second
  // model has EN low from time zero with no edge on it, so the RTL resets it
  // only at the first clock edge, and it is checked from one clock period.
  // Both share the clock and VDD, so the second stays parked through every
  // clock stop and supply dip of the first.

  localparam real PERIOD      = 25.0;
  localparam real HALF        = 12.5;
  localparam real COLD_CHECKS = PERIOD;
  localparam real STOP        = 200.0;
  localparam real VDD_NOMINAL = 1.8;

  logic clk        = 1'b0;
  bit   clock_held = 1'b0;
  logic en;
  logic en_cold    = 1'b0;
  logic stby       = 1'b0;
  logic rec_en     = 1'b1;
  logic reg_off    = 1'b0;
  real  vdd        = VDD_NOMINAL;
  real  vref       = 1.2;
  real  i_vpp      = 50e-6;
  real  i_vbb      = 50e-6;

  // held clock keeps its phase
  always #(HALF) if (!clock_held) clk = ~clk;

  logic [25:0] outputs, outputs_cold;

  model_outputs dut  (.clk (clk), .en (en), .stby (stby), .rec_en (rec_en), .reg_off (reg_off),
                      .vdd (vdd), .vref (vref), .i_vpp (i_vpp), .i_vbb (i_vbb), .outputs (outputs));

  model_outputs cold (.clk (clk), .en (en_cold), .stby (stby), .rec_en (rec_en), .reg_off (reg_off),
                      .vdd (vdd), .vref (vref), .i_vpp (i_vpp), .i_vbb (i_vbb), .outputs (outputs_cold));

  function automatic string output_name(input int bit_index);
    string names [26] = '{"vpp_high", "vbb_low", "clk_ok", "vdd_ok", "gates_off", "cmp_clk",
                          "p_up1", "p_dn1", "p_up2", "p_dn2", "p_chg1", "p_chg2", "p_off1",
                          "p_off2", "p_rec", "p_lock", "n_up1", "n_dn1", "n_up2", "n_dn2",
                          "n_gnd1", "n_gnd2", "n_out1", "n_out2", "n_rec", "park"};
    return names[25 - bit_index];
  endfunction

  // park states of the sequencer outputs, before and after GATES_OFF
  localparam logic [20:0] PARK      = 21'b0_0101_1111_00_1010_1100_0_1;
  localparam logic [20:0] PARK_OPEN = 21'b0_0101_0011_00_1010_0000_0_1;

  logic run_ok;
  assign run_ok = en && outputs[23] && outputs[22];

  function automatic logic [20:0] park_state(input logic [25:0] word);
    return word[21] === 1'b1 ? PARK : PARK_OPEN;
  endfunction

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------
  // Every output bit is checked 1 ps after any change of an output or of the
  // park conditions, 1 ps after each clock edge, and, while parked, every
  // 0.5 ns.

  int  failures       = 0;
  int  reset_unknowns = 0;
  int  checks         = 0;
  real en_fall_time   = 1.0;
  real park_time      = 0.0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("FAIL %0.3f ns: %s", $realtime, message);
  endtask

  task automatic check_word(input string which, input logic [25:0] word);
    checks++;
    if ($isunknown(word))
      for (int bit_index = 0; bit_index < 26; bit_index++)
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
      if (run_ok === 1'b0) begin
        if (outputs[20:0] !== park_state(outputs))
          fail($sformatf("park state wrong: %b", outputs[20:0]));
        if (outputs[0] === 1'b1 && outputs[21] !== 1'b1 &&
            $realtime > park_time + dut.model.sense_delay_ns + 0.001)
          fail("GATES_OFF still low after the sense delay");
      end
    end
    if ($realtime >= COLD_CHECKS) begin
      check_word("cold", outputs_cold);
      if (outputs_cold[20:0] !== PARK)
        fail($sformatf("cold model left the park state: %b", outputs_cold[20:0]));
    end
  endtask

  always @(outputs or outputs_cold or run_ok) begin
    #0.001;
    check_outputs();
  end

  always @(clk) begin
    #0.001;
    check_outputs();
  end

  always @(posedge outputs[0]) park_time = $realtime;

  always @(negedge run_ok) begin
    while (run_ok === 1'b0) begin
      #0.001;
      check_outputs();
      #0.499;
    end
  end

  // --------------------------------------------------------------------------
  // Scenario
  // --------------------------------------------------------------------------
  // Each park cause acts at each period of the slot cycle, in fast mode (4
  // periods) and in standby (16 periods). EN and VDD fall at offsets from the
  // rising clock edge that include both edges themselves, by a nonblocking
  // assignment, so a check that runs at the same instant still sees the
  // model running. VDD also returns at those offsets. The clock stops for
  // STOP just after either of its edges.

  real offsets [8] = '{0.0, 0.001, 3.0, 12.499, 12.5, 12.501, 20.0, 24.999};
  int  falls             = 0;
  int  falls_standby     = 0;
  int  falls_recycling   = 0;
  int  supply_falls      = 0;
  int  clock_stops       = 0;

  task automatic count_fall;
    if (stby) falls_standby++;
    if (outputs[11] || outputs[1]) falls_recycling++;
    falls++;
  endtask

  task automatic release_and_fall(input int position, input real offset);
    @(posedge clk) #4 en = 1'b1;
    repeat (40 + position) @(posedge clk);
    #(offset);
    count_fall();
    en <= 1'b0;
    repeat (3) @(posedge clk);
  endtask

  task automatic supply_return_and_dip(input int position, input real offset);
    @(posedge clk) #(offset);
    vdd <= VDD_NOMINAL;
    repeat (40 + position) @(posedge clk);
    #(offset);
    count_fall();
    supply_falls++;
    vdd <= dut.model.vdd_fall - 0.05;
    repeat (3) @(posedge clk);
  endtask

  task automatic stop_clock(input int position, input logic level);
    real stop_edge;
    repeat (40 + position) @(posedge clk);
    if (level == 1'b0) @(negedge clk);
    #1;
    count_fall();
    clock_stops++;
    stop_edge  = $realtime - 1.0;
    clock_held = 1'b1;
    #(stop_edge + STOP - HALF / 2 - $realtime);
    clock_held = 1'b0;
  endtask

  task automatic run_causes(input int positions);
    for (int position = 0; position < positions; position++)
      foreach (offsets[index]) release_and_fall(position, offsets[index]);

    @(posedge clk) #4 en = 1'b1;
    for (int position = 0; position < positions; position++)
      foreach (offsets[index]) supply_return_and_dip(position, offsets[index]);

    @(posedge clk) #4 vdd = VDD_NOMINAL;
    for (int position = 0; position < positions; position++) begin
      stop_clock(position, 1'b0);
      stop_clock(position, 1'b1);
    end
    en = 1'b0;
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
    run_causes(4);

    // standby
    stby = 1'b1;
    run_causes(16);

    if (falls_standby == 0)   fail("no park in standby");
    if (falls_recycling == 0) fail("no park while recycling");

    $display("reset_checks = %0d", checks);
    $display("parks = %0d", falls);
    $display("parks_standby = %0d", falls_standby);
    $display("parks_recycling = %0d", falls_recycling);
    $display("parks_supply = %0d", supply_falls);
    $display("parks_clock = %0d", clock_stops);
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
  output logic [25:0] outputs
);

  whalepump_model model (
    .clk       (clk),
    .en        (en),
    .stby      (stby),
    .rec_en    (rec_en),
    .reg_off   (reg_off),
    .vdd       (vdd),
    .vref      (vref),
    .i_vpp     (i_vpp),
    .i_vbb     (i_vbb),
    .vpp       (),
    .vbb       (),
    .vpp_high  (outputs[25]),
    .vbb_low   (outputs[24]),
    .clk_ok    (outputs[23]),
    .vdd_ok    (outputs[22]),
    .gates_off (outputs[21]),
    .cmp_clk   (outputs[20]),
    .p_up1     (outputs[19]), .p_dn1  (outputs[18]), .p_up2  (outputs[17]), .p_dn2  (outputs[16]),
    .p_chg1    (outputs[15]), .p_chg2 (outputs[14]), .p_off1 (outputs[13]), .p_off2 (outputs[12]),
    .p_rec     (outputs[11]), .p_lock (outputs[10]),
    .n_up1     (outputs[9]),  .n_dn1  (outputs[8]),  .n_up2  (outputs[7]),  .n_dn2  (outputs[6]),
    .n_gnd1    (outputs[5]),  .n_gnd2 (outputs[4]),  .n_out1 (outputs[3]),  .n_out2 (outputs[2]),
    .n_rec     (outputs[1]),  .park   (outputs[0])
  );

endmodule
