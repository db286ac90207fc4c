// ============================================================================
// sequencer_tb.sv              self-checking testbench of the phase sequencer
// ============================================================================

`timescale 1ns / 1ps

module sequencer_tb;

  // --------------------------------------------------------------------------
  // Stimulus and device
  // --------------------------------------------------------------------------

  localparam real PERIOD = 25.0;
  localparam real HALF   = 12.5;

  logic clk = 1'b0;
  logic en, stby, rec_en, reg_off, vpp_high, vbb_low;
  logic cmp_clk;
  logic p_up1, p_dn1, p_up2, p_dn2, p_chg1, p_chg2, p_off1, p_off2, p_rec, p_lock;
  logic n_up1, n_dn1, n_up2, n_dn2, n_gnd1, n_gnd2, n_out1, n_out2, n_rec;

  always #(HALF) clk = ~clk;

  sequencer dut (.*);

  // outputs in port order
  logic [19:0] outputs;
  assign outputs = {cmp_clk, p_up1, p_dn1, p_up2, p_dn2, p_chg1, p_chg2, p_off1, p_off2,
                    p_rec, p_lock, n_up1, n_dn1, n_up2, n_dn2, n_gnd1, n_gnd2, n_out1,
                    n_out2, n_rec};

  function automatic string output_name(input int bit_index);
    string names [20] = '{"cmp_clk", "p_up1", "p_dn1", "p_up2", "p_dn2", "p_chg1", "p_chg2",
                          "p_off1", "p_off2", "p_rec", "p_lock", "n_up1", "n_dn1", "n_up2",
                          "n_dn2", "n_gnd1", "n_gnd2", "n_out1", "n_out2", "n_rec"};
    return names[19 - bit_index];
  endfunction

  // --------------------------------------------------------------------------
  // Failure log
  // --------------------------------------------------------------------------

  int failures       = 0;
  int reset_unknowns = 0;
  int model_checks   = 0;

  function automatic bit near(input real value, input real target);
    return value > target - 0.05 && value < target + 0.05;
  endfunction

  task automatic fail(input string message);
    failures++;
    if (failures <= 30) $display("FAIL %0.1f ns: %s", $realtime, message);
  endtask

  // --------------------------------------------------------------------------
  // Rail and comparator model
  // --------------------------------------------------------------------------
  // Each transfer moves a rail 15 percent of the way to its open-circuit
  // level and the load droops it every clock. In pattern mode the decisions
  // come from a seeded random stream instead.

  real vpp = 0.0;
  real vbb = 0.0;
  bit  pattern_mode = 1'b0;

  always @(negedge p_off1 or negedge p_off2)
    if (en === 1'b1) vpp = vpp + 0.15 * (3.4 - vpp);

  always @(posedge n_out1 or posedge n_out2)
    if (en === 1'b1) vbb = vbb + 0.15 * (-1.7 - vbb);

  always @(posedge clk) begin
    vpp = vpp - 0.004;
    vbb = vbb + 0.003;
  end

  always @(posedge cmp_clk) begin
    #2;
    if (pattern_mode) begin
      vpp_high = $urandom % 2;
      vbb_low  = $urandom % 3 == 0;
    end else begin
      vpp_high = vpp > 3.0;
      vbb_low  = vbb < -1.0;
    end
  end

  // --------------------------------------------------------------------------
  // Reference model
  // --------------------------------------------------------------------------
  // A slot-level model of the sequencer. Pump 0 is the VPP doubler and pump
  // 1 the VBB inverting pump. After EN rises the first clock edge only leaves
  // the synchroniser, the second opens every top-plate switch and the third
  // starts phase A. STBY is taken at one slot boundary and sets the length
  // of the slot that starts at the next.

  int release_count  = 0;
  bit model_stby_seen;
  int period         = 0;
  int slot_periods   = 1;
  bit dead           = 1'b0;
  bit sampled        = 1'b0;
  bit half     [2];
  bit run      [2];
  bit reached  [2];
  bit armed    [2];
  bit ran      [2];
  int transfer [2];

  task automatic model_reset;
    release_count = 0;
    period        = 0;
    slot_periods  = 1;
    dead          = 1'b0;
    sampled       = 1'b0;
    for (int pump = 0; pump < 2; pump++) begin
      half[pump]     = 1'b0;
      run[pump]      = 1'b1;
      reached[pump]  = 1'b0;
      armed[pump]    = 1'b0;
      ran[pump]      = 1'b0;
      transfer[pump] = 0;
    end
  endtask

  task automatic start_phase;
    dead = 1'b0;
    for (int pump = 0; pump < 2; pump++) begin
      ran[pump] = run[pump];
      if (ran[pump]) transfer[pump] = half[pump] ? 2 : 1;
    end
  endtask

  task automatic start_dead;
    dead    = 1'b1;
    sampled = 1'b0;
    for (int pump = 0; pump < 2; pump++) begin
      if (ran[pump]) half[pump] = !half[pump];
      armed[pump] = 1'b0;
    end
  endtask

  always @(negedge en) model_reset();

  always @(posedge clk) begin
    bit boundary;
    boundary = 1'b1;
    if (en) begin
      if (release_count < 3) begin
        release_count++;
        if (release_count == 3) begin
          period       = 0;
          slot_periods = model_stby_seen ? 4 : 1;
          start_phase();
        end
      end else begin
        period++;
        boundary = period == slot_periods;
        if (boundary) begin
          period       = 0;
          slot_periods = model_stby_seen ? 4 : 1;
          if (dead) start_phase();
          else      start_dead();
        end
      end
    end
    if (boundary) model_stby_seen = stby;
  end

  always @(negedge clk)
    if (en && release_count == 3 && dead && period == slot_periods - 1) begin
      armed[0]   = rec_en && reached[0];
      armed[1]   = rec_en && reached[1];
      run[0]     = reg_off || !vpp_high;
      run[1]     = reg_off || !vbb_low;
      reached[0] = reached[0] || vpp_high;
      reached[1] = reached[1] || vbb_low;
      sampled    = 1'b1;
    end

  // expected outputs in port order
  function automatic logic [19:0] expected_outputs();
    logic up [2][3], dn [2][3];
    logic p_chg [3], p_off [3], n_gnd [3], n_out [3], rec [2];
    int   other;

    // park
    if (release_count < 3) begin
      for (int cap = 1; cap <= 2; cap++) begin
        up[0][cap] = 1'b0;  dn[0][cap] = 1'b1;
        up[1][cap] = 1'b1;  dn[1][cap] = 1'b0;
        p_chg[cap] = release_count < 2;
        p_off[cap] = 1'b1;
        n_gnd[cap] = release_count < 2;
        n_out[cap] = 1'b0;
      end
      rec[0] = 1'b0;
      rec[1] = 1'b0;
      return {1'b0, up[0][1], dn[0][1], up[0][2], dn[0][2], p_chg[1], p_chg[2],
              p_off[1], p_off[2], rec[0], reached[0], up[1][1], dn[1][1], up[1][2],
              dn[1][2], n_gnd[1], n_gnd[2], n_out[1], n_out[2], rec[1]};
    end

    // held driver levels
    for (int pump = 0; pump < 2; pump++) begin
      other = 3 - transfer[pump];
      up[pump][transfer[pump]] = pump == 0;
      dn[pump][transfer[pump]] = pump == 1;
      up[pump][other]          = pump == 1;
      dn[pump][other]          = pump == 0;
    end

    // switches open
    for (int cap = 1; cap <= 2; cap++) begin
      p_chg[cap] = 1'b0;
      p_off[cap] = 1'b1;
      n_gnd[cap] = 1'b0;
      n_out[cap] = 1'b0;
    end
    rec[0] = 1'b0;
    rec[1] = 1'b0;

    if (!dead) begin
      if (ran[0]) begin
        p_off[transfer[0]]     = 1'b0;
        p_chg[3 - transfer[0]] = 1'b1;
      end
      if (ran[1]) begin
        n_out[transfer[1]]     = 1'b1;
        n_gnd[3 - transfer[1]] = 1'b1;
      end
    end else begin
      for (int pump = 0; pump < 2; pump++)
        if (sampled && armed[pump] && run[pump]) begin
          for (int cap = 1; cap <= 2; cap++) begin
            up[pump][cap] = 1'b0;
            dn[pump][cap] = 1'b0;
          end
          rec[pump] = 1'b1;
        end
    end

    return {dead, up[0][1], dn[0][1], up[0][2], dn[0][2], p_chg[1], p_chg[2],
            p_off[1], p_off[2], rec[0], reached[0], up[1][1], dn[1][1], up[1][2],
            dn[1][2], n_gnd[1], n_gnd[2], n_out[1], n_out[2], rec[1]};
  endfunction

  // compare 6 ns after each clock edge
  task automatic compare_with_model;
    logic [19:0] expected;
    expected = expected_outputs();
    model_checks++;
    for (int bit_index = 0; bit_index < 20; bit_index++)
      if (outputs[bit_index] !== expected[bit_index])
        fail($sformatf("%s is %b, model expects %b", output_name(bit_index),
                       outputs[bit_index], expected[bit_index]));
  endtask

  always @(clk) begin
    #6;
    compare_with_model();
  end

  // --------------------------------------------------------------------------
  // Rules at every strobe
  // --------------------------------------------------------------------------

  logic [19:0] park_outputs;
  assign park_outputs = {1'b0, 1'b0, 1'b1, 1'b0, 1'b1, 1'b1, 1'b1, 1'b1, 1'b1, 1'b0,
                         1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0};

  real en_fall_time = 0.0;
  always @(negedge en) en_fall_time = $realtime;

  initial begin
    #0.25;
    forever begin
      if ($realtime > 2.0 && $isunknown(outputs)) begin
        for (int bit_index = 0; bit_index < 20; bit_index++)
          if ($isunknown(outputs[bit_index])) begin
            reset_unknowns++;
            if (reset_unknowns <= 10)
              $display("UNKNOWN %0.1f ns: %s", $realtime, output_name(bit_index));
          end
      end

      // drivers
      if (p_up1 && p_dn1) fail("p_up1 and p_dn1 both high");
      if (p_up2 && p_dn2) fail("p_up2 and p_dn2 both high");
      if (n_up1 && n_dn1) fail("n_up1 and n_dn1 both high");
      if (n_up2 && n_dn2) fail("n_up2 and n_dn2 both high");

      // top-plate switches
      if (p_chg1 && !p_off1) fail("charge and output switch 1 of VPP both closed");
      if (p_chg2 && !p_off2) fail("charge and output switch 2 of VPP both closed");
      if (n_gnd1 && n_out1)  fail("ground and output switch 1 of VBB both closed");
      if (n_gnd2 && n_out2)  fail("ground and output switch 2 of VBB both closed");
      if (cmp_clk && (p_chg1 || p_chg2 || !p_off1 || !p_off2 ||
                      n_gnd1 || n_gnd2 || n_out1 || n_out2))
        fail("top-plate switch closed in a dead slot");

      // recycling
      if (p_rec && (!cmp_clk || !rec_en || !reached[0] || p_up1 || p_dn1 || p_up2 || p_dn2))
        fail("p_rec outside a three-stated, armed dead slot");
      if (n_rec && (!cmp_clk || !rec_en || !reached[1] || n_up1 || n_dn1 || n_up2 || n_dn2))
        fail("n_rec outside a three-stated, armed dead slot");

      // park
      if (en === 1'b0 && $realtime - en_fall_time > 1.0 && outputs !== park_outputs)
        fail($sformatf("park state wrong with EN low: %b", outputs));

      #0.5;
    end
  end

  // --------------------------------------------------------------------------
  // Edges and slot lengths
  // --------------------------------------------------------------------------

  real output_change_time [20];
  genvar watched;
  generate
    for (watched = 0; watched < 20; watched++) begin : glitch_watch
      initial output_change_time[watched] = -1.0;
      always @(outputs[watched]) begin
        if ($realtime > 0.0 && $realtime == output_change_time[watched])
          fail($sformatf("%s changed twice at one instant", output_name(watched)));
        output_change_time[watched] = $realtime;
      end
    end
  endgenerate

  // recycling lasts the last half period of the dead slot
  real p_rec_rise = 0.0, n_rec_rise = 0.0;
  always @(posedge p_rec) p_rec_rise = $realtime;
  always @(posedge n_rec) n_rec_rise = $realtime;
  always @(negedge p_rec)
    if (cmp_clk !== 1'b0 && en === 1'b1) fail("p_rec fell inside the dead slot");
    else if (en === 1'b1 && !near($realtime - p_rec_rise, HALF)) fail("p_rec not half a period long");
  always @(negedge n_rec)
    if (cmp_clk !== 1'b0 && en === 1'b1) fail("n_rec fell inside the dead slot");
    else if (en === 1'b1 && !near($realtime - n_rec_rise, HALF)) fail("n_rec not half a period long");

  // slot length from the mode that STBY held through the two slots before
  real cmp_edge_time = -1.0;
  real stby_change_time = 0.0;
  int  slots_fast = 0, slots_standby = 0;
  always @(stby) stby_change_time = $realtime;
  always @(negedge en) cmp_edge_time = -1.0;
  always @(cmp_clk)
    if (en === 1'b1) begin
      if (cmp_edge_time >= 0.0) begin
        real length, expected;
        length   = $realtime - cmp_edge_time;
        expected = stby ? 4 * PERIOD : PERIOD;
        if (!near(length, PERIOD) && !near(length, 4 * PERIOD))
          fail($sformatf("slot of %0.1f ns", length));
        else if (cmp_edge_time - stby_change_time > 8 * PERIOD && !near(length, expected))
          fail($sformatf("slot of %0.1f ns with STBY %b", length, stby));
        if (near(length, PERIOD)) slots_fast++;
        else                  slots_standby++;
      end
      cmp_edge_time = $realtime;
    end

  // half bits alternate across skipped phases
  int last_transfer_p = 0, last_transfer_n = 0;
  int transfers_p = 0, transfers_n = 0, skips_p = 0, skips_n = 0;
  always @(negedge en) begin
    last_transfer_p = 0;
    last_transfer_n = 0;
  end

  task automatic check_alternation(input string pump, inout int last, input int cap);
    if (last == 0 && cap != 1)
      fail($sformatf("first %s transfer after reset on capacitor %0d", pump, cap));
    if (last != 0 && cap == last)
      fail($sformatf("%s capacitor %0d transferred twice in a row", pump, cap));
    last = cap;
  endtask

  always @(negedge p_off1) if (en) begin check_alternation("VPP", last_transfer_p, 1); transfers_p++; end
  always @(negedge p_off2) if (en) begin check_alternation("VPP", last_transfer_p, 2); transfers_p++; end
  always @(posedge n_out1) if (en) begin check_alternation("VBB", last_transfer_n, 1); transfers_n++; end
  always @(posedge n_out2) if (en) begin check_alternation("VBB", last_transfer_n, 2); transfers_n++; end

  always @(negedge cmp_clk)
    if (en === 1'b1) begin
      #1;
      if (!cmp_clk && p_off1 && p_off2) skips_p++;
      if (!cmp_clk && !n_out1 && !n_out2) skips_n++;
    end

  // --------------------------------------------------------------------------
  // Scenario
  // --------------------------------------------------------------------------
  // Inputs change 4 ns after a rising edge to stay clear of every sample.

  task automatic wait_periods(input int count);
    repeat (count) @(posedge clk);
    #4;
  endtask

  initial begin
    en       = 1'b1;
    stby     = 1'b0;
    rec_en   = 1'b1;
    reg_off  = 1'b0;
    vpp_high = 1'b0;
    vbb_low  = 1'b0;

    // power up with EN low
    #1 en = 1'b0;
    wait_periods(8);
    en = 1'b1;

    // start-up from zero rails, fast mode
    wait_periods(240);

    // random decisions, fast then standby
    pattern_mode = 1'b1;
    wait_periods(120);
    stby = 1'b1;
    wait_periods(200);
    stby = 1'b0;
    wait_periods(80);

    // rail model in standby
    pattern_mode = 1'b0;
    stby = 1'b1;
    wait_periods(240);
    stby = 1'b0;
    wait_periods(60);

    // recycling off, then regulation off
    pattern_mode = 1'b1;
    rec_en = 1'b0;
    wait_periods(60);
    rec_en  = 1'b1;
    reg_off = 1'b1;
    wait_periods(60);
    reg_off = 1'b0;
    wait_periods(40);

    // EN pulses, in standby and in fast mode
    stby = 1'b1;
    wait_periods(41);
    en = 1'b0;
    wait_periods(6);
    en = 1'b1;
    wait_periods(120);
    en = 1'b0;
    wait_periods(3);
    stby = 1'b0;
    en = 1'b1;
    wait_periods(80);

    // STBY toggled at every position within a slot
    for (int step = 0; step < 24; step++) begin
      stby = !stby;
      wait_periods(9 + step % 5);
    end
    stby = 1'b0;
    wait_periods(40);

    // EN low in the middle of a period
    @(negedge clk) #3 en = 1'b0;
    wait_periods(4);

    $display("model_checks = %0d", model_checks);
    $display("slots_fast = %0d", slots_fast);
    $display("slots_standby = %0d", slots_standby);
    $display("transfers_p = %0d", transfers_p);
    $display("transfers_n = %0d", transfers_n);
    $display("skips_p = %0d", skips_p);
    $display("skips_n = %0d", skips_n);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    if (failures > 0 || reset_unknowns > 0) $fatal(1);
    $finish;
  end

endmodule
