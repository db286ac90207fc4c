// ============================================================================
// sequencer_tb.sv              self-checking bench of the sequencer in the model
// ============================================================================

`timescale 1ns / 1ps

module sequencer_tb;

  // --------------------------------------------------------------------------
  // Clock, inputs and model
  // --------------------------------------------------------------------------

  localparam real PERIOD      = 25.0;
  localparam real HALF        = 12.5;
  localparam real SETTLE      = 4000.0;
  localparam real RECOVERY    = 5000.0;
  localparam real STOP        = 1000.0;
  localparam real PARK_MARGIN = 2.0;
  localparam real LOAD_FULL   = 50e-6;
  localparam real LOAD_LIGHT  = 5e-6;
  localparam real VDD_NOMINAL = 1.8;

  logic clk        = 1'b0;
  bit   clock_held = 1'b0;
  logic en;
  logic stby       = 1'b0;
  logic rec_en     = 1'b1;
  logic reg_off    = 1'b0;
  real  vdd        = VDD_NOMINAL;
  real  vref       = 1.2;
  real  i_vpp      = LOAD_FULL;
  real  i_vbb      = LOAD_FULL;
  real  vpp, vbb;
  logic vpp_high, vbb_low, clk_ok, vdd_ok, gates_off, cmp_clk;
  logic p_up1, p_dn1, p_up2, p_dn2, p_chg1, p_chg2, p_off1, p_off2, p_rec, p_lock;
  logic n_up1, n_dn1, n_up2, n_dn2, n_gnd1, n_gnd2, n_out1, n_out2, n_rec, park;
  logic run_ok;

  // held clock keeps its phase
  always #(HALF) if (!clock_held) clk = ~clk;

  whalepump_model dut (.*);

  assign run_ok = en && clk_ok && vdd_ok;

  // outputs in port order
  logic [20:0] outputs;
  assign outputs = {cmp_clk, p_up1, p_dn1, p_up2, p_dn2, p_chg1, p_chg2, p_off1, p_off2,
                    p_rec, p_lock, n_up1, n_dn1, n_up2, n_dn2, n_gnd1, n_gnd2, n_out1,
                    n_out2, n_rec, park};

  function automatic string output_name(input int bit_index);
    string names [21] = '{"cmp_clk", "p_up1", "p_dn1", "p_up2", "p_dn2", "p_chg1", "p_chg2",
                          "p_off1", "p_off2", "p_rec", "p_lock", "n_up1", "n_dn1", "n_up2",
                          "n_dn2", "n_gnd1", "n_gnd2", "n_out1", "n_out2", "n_rec", "park"};
    return names[20 - bit_index];
  endfunction

  // Each pump by index, 0 for VPP in the low nibble and 1 for VBB in the high
  // one. Drivers are {up1, dn1, up2, dn2} and switches {charge1, output1,
  // charge2, output2}, 1 when closed.
  logic [7:0] drivers;
  logic [7:0] switches;
  logic [1:0] recycling;
  assign drivers   = {{n_up1, n_dn1, n_up2, n_dn2}, {p_up1, p_dn1, p_up2, p_dn2}};
  assign switches  = {{n_gnd1, n_out1, n_gnd2, n_out2}, {p_chg1, !p_off1, p_chg2, !p_off2}};
  assign recycling = {n_rec, p_rec};

  string pump_name [2] = '{"VPP", "VBB"};

  // park and release patterns
  localparam logic [20:0] PARK             = 21'b0_0101_1111_00_1010_1100_0_1;
  localparam logic [20:0] PARK_OPEN        = 21'b0_0101_0011_00_1010_0000_0_1;
  localparam logic [7:0]  PARK_DRIVERS     = 8'b1010_0101;
  localparam logic [7:0]  PHASE_A_DRIVERS  = 8'b0110_1001;
  localparam logic [7:0]  PHASE_A_SWITCHES = 8'b0110_0110;

  // --------------------------------------------------------------------------
  // Failure log
  // --------------------------------------------------------------------------

  int failures       = 0;
  int reset_unknowns = 0;
  int checks         = 0;
  int shown          = 40;

  function automatic bit near(input real value, input real target);
    return value > target - 0.05 && value < target + 0.05;
  endfunction

  // park state of either step
  function automatic logic [20:0] park_outputs();
    return gates_off === 1'b1 ? PARK : PARK_OPEN;
  endfunction

  task automatic fail(input string message);
    failures++;
    if (failures <= shown) $display("FAIL %0.3f ns: %s", $realtime, message);
  endtask

  // --------------------------------------------------------------------------
  // Reference model
  // --------------------------------------------------------------------------
  // A slot-level model of the sequencer from its specification. Slots count
  // 0 to 3 (phase A, dead, phase B, dead) from the release. Once EN, CLK_OK
  // and VDD_OK are all high, the first clock edge only enters the
  // synchroniser, the second ends the park and opens every top-plate switch,
  // the third lets the slot logic out of reset with the switches still open,
  // and the fourth starts phase A. STBY is taken at one slot boundary and
  // sets the length of the slot that starts at the next. The decisions,
  // REC_EN and REG_OFF are taken at mid last period of a dead slot. The
  // fourth report in a row of a rail inside target clears its pump's lock.

  localparam int RELEASE_EDGES = 4;
  localparam int LOCK_REPORTS  = 4;

  int  release_count      = 0;
  int  period             = 0;
  int  slot_periods       = 1;
  int  slot               = 0;
  bit  dead               = 1'b0;
  bit  sampled            = 1'b0;
  bit  stby_seen          = 1'b0;
  int  vpp_beyond_reports = 0;
  bit  half           [2];
  bit  run            [2];
  bit  reached        [2];
  int  inside_reports [2];
  bit  armed          [2];
  bit  ran            [2];
  int  transfer       [2];

  // inputs as the last sample took them
  bit  sample_beyond  [2];
  bit  sample_reached [2];
  bit  sample_rec_en;
  bit  sample_reg_off;
  logic [3:0] held_drivers [2];

  string slot_names [4] = '{"phase A", "dead slot after A", "phase B", "dead slot after B"};

  task automatic model_reset;
    release_count  = 0;
    period         = 0;
    slot_periods   = 1;
    slot           = 0;
    dead           = 1'b0;
    sampled        = 1'b0;
    sample_rec_en  = 1'b0;
    sample_reg_off = 1'b0;
    for (int pump = 0; pump < 2; pump++) begin
      half[pump]           = 1'b0;
      run[pump]            = 1'b1;
      reached[pump]        = 1'b0;
      inside_reports[pump] = 0;
      armed[pump]          = 1'b0;
      ran[pump]            = 1'b0;
      transfer[pump]       = 0;
      sample_beyond[pump]  = 1'b0;
      sample_reached[pump] = 1'b0;
      held_drivers[pump]   = PARK_DRIVERS[4 * pump +: 4];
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

  initial model_reset();
  always @(negedge run_ok) model_reset();

  always @(posedge clk) begin
    bit boundary;
    boundary = 1'b1;
    if (run_ok) begin
      if (release_count < RELEASE_EDGES) begin
        release_count++;
        if (release_count == RELEASE_EDGES) begin
          period       = 0;
          slot_periods = stby_seen ? 4 : 1;
          slot         = 0;
          start_phase();
        end
      end else begin
        period++;
        boundary = period == slot_periods;
        if (boundary) begin
          period       = 0;
          slot_periods = stby_seen ? 4 : 1;
          slot         = (slot + 1) % 4;
          if (dead) start_phase();
          else      start_dead();
        end
      end
    end
    if (boundary) stby_seen = stby;
  end

  always @(negedge clk)
    if (run_ok && release_count == RELEASE_EDGES && dead && period == slot_periods - 1) begin
      sample_beyond[0]  = vpp_high;
      sample_beyond[1]  = vbb_low;
      if (vpp_high) vpp_beyond_reports++;
      sample_reached[0] = reached[0];
      sample_reached[1] = reached[1];
      sample_rec_en     = rec_en;
      sample_reg_off    = reg_off;
      for (int pump = 0; pump < 2; pump++) begin
        armed[pump]  = rec_en && reached[pump];
        run[pump]    = reg_off || !sample_beyond[pump];
        inside_reports[pump] = sample_beyond[pump] ? 0 : inside_reports[pump] + 1;
        if (sample_beyond[pump])                       reached[pump] = 1'b1;
        else if (inside_reports[pump] >= LOCK_REPORTS) reached[pump] = 1'b0;
      end
      sampled = 1'b1;
    end

  // expected outputs in port order
  function automatic logic [20:0] expected_outputs();
    logic up [2][3], dn [2][3];
    logic p_chg [3], p_off [3], n_gnd [3], n_out [3], rec [2];
    logic parked;
    int   other;

    // release
    if (release_count < RELEASE_EDGES) begin
      parked = release_count < 2;
      for (int cap = 1; cap <= 2; cap++) begin
        up[0][cap] = 1'b0;  dn[0][cap] = 1'b1;
        up[1][cap] = 1'b1;  dn[1][cap] = 1'b0;
        p_chg[cap] = parked && gates_off;
        p_off[cap] = 1'b1;
        n_gnd[cap] = parked && gates_off;
        n_out[cap] = 1'b0;
      end
      return {1'b0, up[0][1], dn[0][1], up[0][2], dn[0][2], p_chg[1], p_chg[2],
              p_off[1], p_off[2], 1'b0, reached[0], up[1][1], dn[1][1], up[1][2],
              dn[1][2], n_gnd[1], n_gnd[2], n_out[1], n_out[2], 1'b0, parked};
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
            dn[1][2], n_gnd[1], n_gnd[2], n_out[1], n_out[2], rec[1], 1'b0};
  endfunction

  task automatic compare_with_model;
    logic [20:0] expected;
    expected = expected_outputs();
    checks++;
    for (int bit_index = 0; bit_index < 21; bit_index++)
      if (outputs[bit_index] !== expected[bit_index])
        fail($sformatf("%s is %b, model expects %b (%s)", output_name(bit_index),
                       outputs[bit_index], expected[bit_index], slot_names[slot]));
  endtask

  // --------------------------------------------------------------------------
  // Switch edges
  // --------------------------------------------------------------------------
  // A switch's partner on the same capacitor is its bit xor 1.

  function automatic string switch_name(input int bit_index);
    string names [8] = '{"VPP output switch 2", "VPP charge switch 2",
                         "VPP output switch 1", "VPP charge switch 1",
                         "VBB output switch 2", "VBB ground switch 2",
                         "VBB output switch 1", "VBB ground switch 1"};
    return names[bit_index];
  endfunction

  real closed_at [8];
  real opened_at [8];
  int  park_requests = 0;

  always @(negedge run_ok) park_requests++;

  genvar watched;
  generate
    for (watched = 0; watched < 8; watched++) begin : switch_watch
      initial begin
        closed_at[watched] = -1.0e9;
        opened_at[watched] = -1.0e9;
      end
      always @(switches[watched])
        if (switches[watched] === 1'b1)      closed_at[watched] = $realtime;
        else if (switches[watched] === 1'b0) opened_at[watched] = $realtime;
    end
  endgenerate

  // two changes of one output at one instant
  real output_change_time [21];
  generate
    for (watched = 0; watched < 21; watched++) begin : glitch_watch
      initial output_change_time[watched] = -1.0;
      always @(outputs[watched]) begin
        if ($realtime > 1.0 && $realtime == output_change_time[watched])
          fail($sformatf("%s changed twice at one instant", output_name(watched)));
        output_change_time[watched] = $realtime;
      end
    end
  endgenerate

  // --------------------------------------------------------------------------
  // Rules
  // --------------------------------------------------------------------------
  // Checked 1 ps after every output change, when every output of the instant
  // has settled, and at each strobe. A driver's up and dn may swap at one
  // edge, and the drivers may float or resume at the edge where recycling
  // closes or opens, because the plate driver and the recycling gate driver
  // make those gaps themselves. A top-plate switch must close at least one
  // clock period after its partner opened. In the park the charge and ground
  // switches close without a clock, with GATES_OFF high and at least the
  // sense delay after the output switches opened.

  function automatic logic [3:0] pump_drivers(input int pump);
    return pump == 0 ? drivers[3:0] : drivers[7:4];
  endfunction

  function automatic logic [3:0] pump_switches(input int pump);
    return pump == 0 ? switches[3:0] : switches[7:4];
  endfunction

  function automatic logic up(input int pump, input int cap);
    return drivers[4 * pump + (cap == 1 ? 3 : 1)];
  endfunction

  function automatic logic dn(input int pump, input int cap);
    return drivers[4 * pump + (cap == 1 ? 2 : 0)];
  endfunction

  function automatic logic charge_closed(input int pump, input int cap);
    return switches[4 * pump + (cap == 1 ? 3 : 1)];
  endfunction

  function automatic logic output_closed(input int pump, input int cap);
    return switches[4 * pump + (cap == 1 ? 2 : 0)];
  endfunction

  task automatic check_unknowns;
    if ($realtime > 2.0 && $isunknown(outputs))
      for (int bit_index = 0; bit_index < 21; bit_index++)
        if ($isunknown(outputs[bit_index])) begin
          reset_unknowns++;
          if (reset_unknowns <= 10)
            $display("UNKNOWN %0.3f ns: %s", $realtime, output_name(bit_index));
        end
  endtask

  task automatic check_break_before_make;
    for (int pump = 0; pump < 2; pump++) begin

      // levels
      for (int cap = 1; cap <= 2; cap++) begin
        if (up(pump, cap) && dn(pump, cap))
          fail($sformatf("%s driver %0d has up and dn both high", pump_name[pump], cap));
        if (charge_closed(pump, cap) && output_closed(pump, cap))
          fail($sformatf("%s capacitor %0d has its charge and output switch both closed",
                         pump_name[pump], cap));
      end

      // one edge
      for (int index = 0; index < 4; index++) begin
        int  bit_index, partner;
        real gap;
        bit_index = 4 * pump + index;
        partner   = bit_index ^ 1;
        gap       = closed_at[bit_index] - opened_at[partner];
        if (switches[bit_index] === 1'b1 && closed_at[bit_index] > $realtime - 0.002) begin
          if (park === 1'b1) begin
            if (gates_off !== 1'b1)
              fail($sformatf("%s closed in the park before GATES_OFF", switch_name(bit_index)));
            else if (gap < dut.sense_delay_ns - 0.01)
              fail($sformatf("%s closed in the park %0.3f ns after %s opened",
                             switch_name(bit_index), gap, switch_name(partner)));
          end else if (gap < PERIOD - 0.01)
            fail($sformatf("%s closed %0.3f ns after %s opened", switch_name(bit_index),
                           gap, switch_name(partner)));
        end
      end
    end
  endtask

  task automatic check_rules;
    bit released, phase;
    int cap;

    check_unknowns();
    check_break_before_make();

    // park
    if (run_ok === 1'b0) begin
      if ($realtime > 2.0 && outputs !== park_outputs())
        fail($sformatf("park state wrong (EN %b, CLK_OK %b, VDD_OK %b, GATES_OFF %b): %b",
                       en, clk_ok, vdd_ok, gates_off, outputs));
      return;
    end
    if (run_ok !== 1'b1) return;

    released = release_count == RELEASE_EDGES;
    phase    = released && !dead;

    // slot order
    if (released && cmp_clk !== dead)
      fail($sformatf("cmp_clk %b in %s", cmp_clk, slot_names[slot]));

    for (int pump = 0; pump < 2; pump++) begin

      // dead slots
      if ((cmp_clk === 1'b1 || (released && dead)) && pump_switches(pump) !== 4'b0000)
        fail($sformatf("%s top-plate switch closed in a dead slot (%b)", pump_name[pump],
                       pump_switches(pump)));

      // recycling
      if (recycling[pump] === 1'b1) begin
        if (!(released && dead && sampled) || cmp_clk !== 1'b1)
          fail($sformatf("%s recycling outside the second half of a dead slot",
                         pump_name[pump]));
        else if (!sample_rec_en)
          fail($sformatf("%s recycling with REC_EN low", pump_name[pump]));
        else if (!sample_reached[pump])
          fail($sformatf("%s recycling before its rail first reached target",
                         pump_name[pump]));
        else if (sample_beyond[pump] && !sample_reg_off)
          fail($sformatf("%s recycling before a skipped phase", pump_name[pump]));
        if (pump_drivers(pump) !== 4'b0000)
          fail($sformatf("%s recycling while its drivers drive (%b)", pump_name[pump],
                         pump_drivers(pump)));
      end else if (released && dead && sampled && sample_rec_en && sample_reached[pump] &&
                   (sample_reg_off || !sample_beyond[pump]))
        fail($sformatf("%s not recycling before a phase that runs", pump_name[pump]));

      // phases
      if (phase) begin
        bit expect_run, running;
        expect_run = sample_reg_off || !sample_beyond[pump];
        running    = output_closed(pump, 1) || output_closed(pump, 2);
        if (expect_run && !running)
          fail($sformatf("%s skipped %s though %s", pump_name[pump], slot_names[slot],
                         sample_reg_off ? "REG_OFF was high" : "its rail was short of target"));
        if (!expect_run && running)
          fail($sformatf("%s ran %s though its comparator reported the rail beyond target",
                         pump_name[pump], slot_names[slot]));
        if (!running) begin
          if (pump_switches(pump) !== 4'b0000)
            fail($sformatf("%s closed a switch in a skipped phase (%b)", pump_name[pump],
                           pump_switches(pump)));
          if (pump_drivers(pump) !== held_drivers[pump])
            fail($sformatf("%s moved a plate in a skipped phase (%b, held %b)",
                           pump_name[pump], pump_drivers(pump), held_drivers[pump]));
        end else begin
          cap = output_closed(pump, 1) ? 1 : 2;
          if (output_closed(pump, 3 - cap) || !charge_closed(pump, 3 - cap) ||
              charge_closed(pump, cap))
            fail($sformatf("%s switches %b in a phase", pump_name[pump],
                           pump_switches(pump)));
          if (pump_drivers(pump) !== (pump == 0 ? (cap == 1 ? 4'b1001 : 4'b0110)
                                           : (cap == 1 ? 4'b0110 : 4'b1001)))
            fail($sformatf("%s drivers %b with capacitor %0d on the output",
                           pump_name[pump], pump_drivers(pump), cap));
        end
      end
    end
  endtask

  always @(outputs or run_ok) begin
    #0.001;
    check_rules();
  end

  // --------------------------------------------------------------------------
  // Strobe, 6 ns after each clock edge
  // --------------------------------------------------------------------------

  always @(clk) begin
    #6;
    if (run_ok === 1'b1 && release_count == RELEASE_EDGES) begin
      compare_with_model();
      if (dead && !sampled) begin
        held_drivers[0] = pump_drivers(0);
        held_drivers[1] = pump_drivers(1);
      end
    end
    check_rules();
  end

  // --------------------------------------------------------------------------
  // Slot lengths
  // --------------------------------------------------------------------------
  // A slot takes STBY from the boundary before it, at most 100 ns before it
  // starts, so its length is judged only when STBY has held for longer.

  real slot_start       = -1.0;
  bit  slot_stby;
  bit  slot_steady;
  real stby_change_time = 0.0;
  int  slots_fast       = 0;
  int  slots_standby    = 0;

  always @(stby) stby_change_time = $realtime;

  task automatic begin_slot;
    slot_start  = $realtime;
    slot_stby   = stby;
    slot_steady = $realtime - stby_change_time > 4 * PERIOD + 1.0;
  endtask

  always @(negedge run_ok) slot_start = -1.0;

  always @(cmp_clk)
    if (run_ok === 1'b1) begin
      if (slot_start >= 0.0) begin
        real length;
        length = $realtime - slot_start;
        if (!near(length, PERIOD) && !near(length, 4 * PERIOD))
          fail($sformatf("slot of %0.3f ns", length));
        else if (slot_steady && !near(length, slot_stby ? 4 * PERIOD : PERIOD))
          fail($sformatf("slot of %0.3f ns with STBY %b", length, slot_stby));
        if (near(length, PERIOD))          slots_fast++;
        else if (near(length, 4 * PERIOD)) slots_standby++;
      end
      begin_slot();
    end

  // --------------------------------------------------------------------------
  // Release
  // --------------------------------------------------------------------------

  int  releases     = 0;
  real release_time = 0.0;

  task automatic check_release;
    int requests;
    requests = park_requests;

    @(posedge clk) #0.001;
    if (park_requests != requests) return;
    if (outputs !== PARK)
      fail($sformatf("first clock of the release left the park state: %b", outputs));

    for (int edge_index = 2; edge_index <= 3; edge_index++) begin
      @(posedge clk) #0.001;
      if (park_requests != requests) return;
      if (park !== 1'b0 || switches !== 8'h00 || drivers !== PARK_DRIVERS)
        fail($sformatf("clock %0d of the release: park %b, switches %b, drivers %b",
                       edge_index, park, switches, drivers));
    end

    @(posedge clk) #0.001;
    if (park_requests != requests) return;
    if (switches !== PHASE_A_SWITCHES || drivers !== PHASE_A_DRIVERS || cmp_clk !== 1'b0)
      fail($sformatf("fourth clock of the release did not start phase A: switches %b, drivers %b",
                     switches, drivers));
    begin_slot();
    releases++;
  endtask

  always @(posedge run_ok) begin
    release_time = $realtime;
    fork
      check_release();
    join_none
  end

  // --------------------------------------------------------------------------
  // Recycling pulses
  // --------------------------------------------------------------------------
  // Recycling closes at the sample and opens at the end of the dead slot,
  // half a period in either mode.

  real rec_rise [2] = '{0.0, 0.0};
  real rec_fall [2] = '{0.0, 0.0};
  int  recycles [2] = '{0, 0};
  int  rec_held_off = 0;

  always @(posedge p_rec) rec_rise[0] = $realtime;
  always @(posedge n_rec) rec_rise[1] = $realtime;

  task automatic check_rec_fall(input int pump);
    rec_fall[pump] = $realtime;
    if (run_ok !== 1'b1) return;
    recycles[pump]++;
    if (cmp_clk !== 1'b0)
      fail($sformatf("%s recycling opened inside the dead slot", pump_name[pump]));
    else if (!near($realtime - rec_rise[pump], HALF))
      fail($sformatf("%s recycling lasted %0.3f ns", pump_name[pump], $realtime - rec_rise[pump]));
  endtask

  always @(negedge p_rec) check_rec_fall(0);
  always @(negedge n_rec) check_rec_fall(1);

  // dead slots in which REC_EN alone held recycling off
  always @(negedge clk)
    if (run_ok && release_count == RELEASE_EDGES && dead && period == slot_periods - 1) begin
      #0.001;
      for (int pump = 0; pump < 2; pump++)
        if (!sample_rec_en && sample_reached[pump] && (sample_reg_off || !sample_beyond[pump]))
          rec_held_off++;
    end

  // --------------------------------------------------------------------------
  // Transfers, skips and alternation
  // --------------------------------------------------------------------------
  // Counted at the first strobe of each phase slot.

  int transfers [2]     = '{0, 0};
  int skips [2]         = '{0, 0};
  int alternations [2]  = '{0, 0};
  int reg_off_overrides = 0;
  int last_cap [2]      = '{0, 0};
  bit skipped_since [2] = '{1'b0, 1'b0};

  always @(negedge run_ok) begin
    last_cap      = '{0, 0};
    skipped_since = '{1'b0, 1'b0};
  end

  always @(posedge clk) begin
    #6.002;
    if (run_ok === 1'b1 && release_count == RELEASE_EDGES && !dead && period == 0)
      for (int pump = 0; pump < 2; pump++) begin
        int cap;
        cap = output_closed(pump, 1) === 1'b1 ? 1 : output_closed(pump, 2) === 1'b1 ? 2 : 0;
        if (cap == 0) begin
          skips[pump]++;
          skipped_since[pump] = 1'b1;
        end else begin
          transfers[pump]++;
          if (sample_reg_off && sample_beyond[pump]) reg_off_overrides++;
          if (last_cap[pump] == 0 && cap != 1)
            fail($sformatf("first %s transfer after release on capacitor %0d",
                           pump_name[pump], cap));
          if (last_cap[pump] != 0 && cap == last_cap[pump])
            fail($sformatf("%s capacitor %0d transferred twice in a row%s", pump_name[pump],
                           cap, skipped_since[pump] ? " across a skip" : ""));
          if (last_cap[pump] != 0 && skipped_since[pump]) alternations[pump]++;
          last_cap[pump]      = cap;
          skipped_since[pump] = 1'b0;
        end
      end
  end

  // --------------------------------------------------------------------------
  // Comparators against the rails
  // --------------------------------------------------------------------------
  // The rails are read 0.5 ns after cmp_clk rises, as the model saw them at
  // the edge, and the decisions 1.5 ns after it.

  always @(posedge cmp_clk)
    if (run_ok === 1'b1) begin
      real tap_vpp, tap_vbb, rail_vpp, rail_vbb;
      #0.5;
      rail_vpp = vpp;
      rail_vbb = vbb;
      tap_vpp  = dut.k_div_vpp * rail_vpp - vref - dut.offset_vpp;
      tap_vbb  = vref - dut.k_div_vbb * (vref - rail_vbb) + dut.offset_vbb;
      #1.0;
      if ((tap_vpp > 1e-6 && vpp_high !== 1'b1) || (tap_vpp < -1e-6 && vpp_high !== 1'b0))
        fail($sformatf("vpp_high %b with VPP %0.4f V", vpp_high, rail_vpp));
      if ((tap_vbb < -1e-6 && vbb_low !== 1'b1) || (tap_vbb > 1e-6 && vbb_low !== 1'b0))
        fail($sformatf("vbb_low %b with VBB %0.4f V", vbb_low, rail_vbb));
    end

  // --------------------------------------------------------------------------
  // Regulation window
  // --------------------------------------------------------------------------
  // Held in fast mode with regulation on and 50 uA on both rails, once these
  // conditions have lasted SETTLE since the release or the last change.
  // SETTLE covers the slowest recovery, VBB pulled back from the inverter's
  // open level of -1.8 V after REG_OFF, about 3.2 us at 50 uA. Both pumps
  // must hold their lock there.

  real settle_start   = 0.0;
  real vpp_min = 1e9, vpp_max = -1e9, vbb_min = 1e9, vbb_max = -1e9;
  int  window_samples = 0;
  bit  vpp_outside    = 1'b0;
  bit  vbb_outside    = 1'b0;

  always @(run_ok or stby or reg_off or i_vpp or i_vbb) settle_start = $realtime;

  function automatic bit in_windows();
    return vpp >= 2.85 && vpp <= 3.20 && vbb >= -1.15 && vbb <= -0.85;
  endfunction

  always @(posedge clk) begin
    bit settled;
    settled = run_ok === 1'b1 && !stby && !reg_off && i_vpp == LOAD_FULL && i_vbb == LOAD_FULL &&
              $realtime - settle_start >= SETTLE;
    if (settled) begin
      window_samples++;
      if (vpp < vpp_min) vpp_min = vpp;
      if (vpp > vpp_max) vpp_max = vpp;
      if (vbb < vbb_min) vbb_min = vbb;
      if (vbb > vbb_max) vbb_max = vbb;
      if ((vpp < 2.85 || vpp > 3.20) && !vpp_outside)
        fail($sformatf("VPP %0.4f V outside 2.85 to 3.20 V in regulation", vpp));
      if ((vbb < -1.15 || vbb > -0.85) && !vbb_outside)
        fail($sformatf("VBB %0.4f V outside -1.15 to -0.85 V in regulation", vbb));
      vpp_outside = vpp < 2.85 || vpp > 3.20;
      vbb_outside = vbb < -1.15 || vbb > -0.85;
      if (p_lock !== 1'b1 || !reached[1])
        fail($sformatf("lock lost in regulation (VPP %b, VBB %b)", p_lock, reached[1]));
    end
  end

  // --------------------------------------------------------------------------
  // Monitors and gate sense
  // --------------------------------------------------------------------------
  // CLK_OK falls the park delay after the last CLK edge and rises only at an
  // edge. VDD_OK follows VDD beyond its hysteresis. GATES_OFF rises the sense
  // delay after the park begins and falls with it.

  real clk_edge_time       = 0.0;
  real park_rise_time      = -1.0e9;
  real gates_off_rise_time = -1.0e9;
  int  park_entries        = 0;
  int  lock_falls          = 0;

  function automatic bit on_time(input real value, input real target);
    return value > target - 0.002 && value < target + 0.002;
  endfunction

  always @(clk) clk_edge_time = $realtime;

  always @(posedge park) begin
    park_rise_time = $realtime;
    park_entries++;
  end

  always @(negedge p_lock) lock_falls++;

  always @(negedge clk_ok)
    if (!on_time($realtime - clk_edge_time, dut.park_delay_ns))
      fail($sformatf("CLK_OK fell %0.3f ns after the last CLK edge", $realtime - clk_edge_time));

  always @(posedge clk_ok)
    if ($realtime > 0.0 && $realtime != clk_edge_time)
      fail("CLK_OK rose away from a CLK edge");

  always @(vdd_ok)
    if ($realtime > 0.0 && !(vdd_ok === 1'b1 ? vdd > dut.vdd_rise : vdd < dut.vdd_fall))
      fail($sformatf("VDD_OK %b with VDD %0.3f V", vdd_ok, vdd));

  always @(vdd) begin
    #0.001;
    if ((vdd > dut.vdd_rise && vdd_ok !== 1'b1) || (vdd < dut.vdd_fall && vdd_ok !== 1'b0))
      fail($sformatf("VDD_OK %b with VDD %0.3f V", vdd_ok, vdd));
  end

  always @(posedge gates_off) begin
    gates_off_rise_time = $realtime;
    if (park !== 1'b1 || !on_time($realtime - park_rise_time, dut.sense_delay_ns))
      fail($sformatf("GATES_OFF rose %0.3f ns after the park began", $realtime - park_rise_time));
  end

  always @(negedge park) begin
    #0.001;
    if (gates_off !== 1'b0) fail("GATES_OFF still high after the park");
  end

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------
  // Every input change falls 1.0 to 11.5 ns after a clock edge, clear of the
  // samples. The random part is bounded by its count of mode changes.

  int seed             = 1;
  int mode_changes     = 400;
  int en_pulses        = 0;
  int en_falls_standby = 0;

  function automatic int random_range(input int low, input int high);
    return low + int'($unsigned($random(seed)) % (high - low + 1));
  endfunction

  task automatic wait_edges(input int count);
    repeat (count) @(clk);
    #(random_range(1000, 11500) / 1000.0);
  endtask

  task automatic wait_periods(input int count);
    wait_edges(2 * count);
  endtask

  task automatic pulse_en(input int low_edges);
    en = 1'b0;
    en_pulses++;
    if (stby_seen) en_falls_standby++;
    wait_edges(low_edges);
    en = 1'b1;
  endtask

  function automatic real random_load();
    case (random_range(0, 2))
      0:       return 0.0;
      1:       return LOAD_LIGHT;
      default: return LOAD_FULL;
    endcase
  endfunction

  // --------------------------------------------------------------------------
  // Park cases
  // --------------------------------------------------------------------------
  // A park must begin within PARK_MARGIN of the instant it is due, open every
  // switch, and close the charge and ground switches once GATES_OFF rises.
  // After the release both rails must be back in their windows within
  // RECOVERY.

  int  clock_stops             = 0;
  int  supply_parks            = 0;
  int  supply_dips             = 0;
  real clock_low_recovery_us   = -1.0;
  real clock_high_recovery_us  = -1.0;
  real supply_recovery_us      = -1.0;
  real en_transfer_recovery_us = -1.0;
  real false_report_settle_us  = -1.0;
  real false_report_vpp        = -1.0;
  int  false_report_decisions  = -1;

  task automatic check_park_steps(input string cause, input real due);
    while (park !== 1'b1 && $realtime < due + PARK_MARGIN) #0.01;
    if (park !== 1'b1) begin
      fail($sformatf("%s: no park %0.1f ns after it was due", cause, PARK_MARGIN));
      return;
    end
    if (park_rise_time < due - 0.002)
      fail($sformatf("%s: park %0.3f ns early", cause, due - park_rise_time));

    // every switch open
    #0.001;
    if (switches !== 8'h00 || drivers !== PARK_DRIVERS || recycling !== 2'b00 || cmp_clk !== 1'b0)
      fail($sformatf("%s: first park step with switches %b, drivers %b, recycling %b",
                     cause, switches, drivers, recycling));

    // charge and ground switches closed
    while (gates_off !== 1'b1 && $realtime < park_rise_time + dut.sense_delay_ns + PARK_MARGIN)
      #0.01;
    #0.001;
    if (outputs !== PARK)
      fail($sformatf("%s: second park step with outputs %b", cause, outputs));
  endtask

  task automatic await_windows(input string cause, input real start, output real taken_us);
    while (!in_windows() && $realtime - start < RECOVERY) @(posedge clk);
    if (!in_windows())
      fail($sformatf("%s: rails at %0.3f and %0.3f V, not in their windows %0.1f us after the release",
                     cause, vpp, vbb, ($realtime - start) / 1000.0));
    taken_us = ($realtime - start) / 1000.0;
  endtask

  // the loads must have pulled both rails out, or the restart shows nothing
  task automatic check_rails_left(input string cause);
    if (vpp >= 2.85 || vbb <= -0.85)
      fail($sformatf("%s: rails at %0.3f and %0.3f V at the end of the park", cause, vpp, vbb));
  endtask

  task automatic check_restart(input string cause, output real taken_us);
    int  count;
    real start;
    count = releases;
    start = $realtime;
    while (releases == count && $realtime - start < 10 * PERIOD) @(posedge clk);
    if (releases == count) begin
      fail($sformatf("%s: no release", cause));
      return;
    end
    await_windows(cause, release_time, taken_us);
  endtask

  task automatic stop_clock(input string cause, output real taken_us);
    real stop_edge;
    bit  closed [2];
    stop_edge  = clk_edge_time;
    closed[0]  = p_rec === 1'b1;
    closed[1]  = n_rec === 1'b1;
    clock_held = 1'b1;
    clock_stops++;

    check_park_steps(cause, stop_edge + dut.park_delay_ns);
    for (int pump = 0; pump < 2; pump++)
      if (closed[pump] && (recycling[pump] !== 1'b0 ||
                           rec_fall[pump] - stop_edge > dut.park_delay_ns + PARK_MARGIN))
        fail($sformatf("%s: %s recycling still closed %0.3f ns after the last edge", cause,
                       pump_name[pump], $realtime - stop_edge));

    // resume on the clock's own grid
    #(stop_edge + STOP - HALF / 2 - $realtime);
    if (outputs !== PARK)
      fail($sformatf("%s: park not held through the stop: %b", cause, outputs));
    check_rails_left(cause);
    clock_held = 1'b0;
    check_restart(cause, taken_us);
  endtask

  task automatic stop_clock_in_recycling;
    repeat (400) begin
      @(negedge clk) #0.5;
      if (p_rec === 1'b1 && n_rec === 1'b1) begin
        stop_clock("CLK held low with recycling closed", clock_low_recovery_us);
        return;
      end
    end
    fail("no dead slot with both pumps recycling");
  endtask

  task automatic stop_clock_in_phase;
    repeat (400) begin
      @(posedge clk) #0.5;
      if (cmp_clk === 1'b0 && (output_closed(0, 1) || output_closed(0, 2)) &&
          (output_closed(1, 1) || output_closed(1, 2))) begin
        stop_clock("CLK held high in a phase slot", clock_high_recovery_us);
        return;
      end
    end
    fail("no phase slot with both pumps transferring");
  endtask

  task automatic drop_en_in_vbb_transfer;
    int cap;
    repeat (400) begin
      @(posedge clk) #3;
      if (cmp_clk === 1'b0 && (output_closed(1, 1) || output_closed(1, 2))) begin
        cap = output_closed(1, 1) ? 1 : 2;
        en = 1'b0;
        en_pulses++;
        check_park_steps("EN fall in a VBB transfer", $realtime);

        // ground switches close only once the output gate is off
        for (int ground = 5; ground <= 7; ground += 2)
          if (closed_at[ground] < gates_off_rise_time ||
              closed_at[ground] - opened_at[cap == 1 ? 6 : 4] < dut.sense_delay_ns - 0.002)
            fail($sformatf("%s closed %0.3f ns after VBB output switch %0d opened",
                           switch_name(ground), closed_at[ground] - opened_at[cap == 1 ? 6 : 4],
                           cap));

        wait_periods(8);
        en = 1'b1;
        check_restart("EN fall in a VBB transfer", en_transfer_recovery_us);
        return;
      end
    end
    fail("no phase slot with a VBB transfer");
  endtask

  task automatic dip_supply;
    real middle;
    int  requests;
    middle   = (dut.vdd_rise + dut.vdd_fall) / 2.0;
    requests = park_requests;

    // inside the hysteresis
    vdd = middle;
    wait_periods(20);
    if (park_requests != requests) fail("VDD inside the hysteresis parked the pumps");

    // below the falling threshold, back into the hysteresis, then restored
    vdd = dut.vdd_fall - 0.05;
    supply_parks++;
    check_park_steps("VDD below its falling threshold", $realtime);
    wait_periods(20);
    vdd = middle;
    wait_periods(20);
    if (park !== 1'b1) fail("VDD back inside the hysteresis ended the park");
    check_rails_left("VDD below its falling threshold");
    vdd = VDD_NOMINAL;
    check_restart("VDD restored", supply_recovery_us);
  endtask

  // bounded, so that a sequencer that never leaves its phase slots still ends
  task automatic await_cmp_clk(input logic level, output bit found);
    found = 1'b0;
    for (int edge_index = 0; edge_index < 40 && !found; edge_index++) begin
      @(posedge clk) #0.001;
      found = cmp_clk === level;
    end
    if (!found) fail($sformatf("cmp_clk not %b within 40 clock periods", level));
  endtask

  // The report is forced after the bench's comparator check of the first
  // decision and released at the end of its dead slot, before the next.
  task automatic false_vpp_report(input real start);
    bit found;

    await_cmp_clk(1'b1, found);
    if (!found) return;
    #(HALF / 2);
    false_report_vpp = vpp;
    if (vpp >= 2.85) fail($sformatf("VPP already at %0.3f V at the first decision", vpp));
    force dut.vpp_high = 1'b1;
    await_cmp_clk(1'b0, found);
    release dut.vpp_high;
    if (p_lock !== 1'b1) fail("a VPP report beyond target left LOCK low");

    false_report_decisions = 0;
    while (found && p_lock === 1'b1 && false_report_decisions < 2 * LOCK_REPORTS) begin
      await_cmp_clk(1'b1, found);
      await_cmp_clk(1'b0, found);
      false_report_decisions++;
    end
    if (p_lock === 1'b1 || false_report_decisions > LOCK_REPORTS)
      fail($sformatf("LOCK still high %0d decisions after a false VPP report",
                     false_report_decisions));
    await_windows("start-up after a false VPP report", start, false_report_settle_us);
  endtask

  task automatic hold_lock_in_reg_off;
    int falls, reports;
    falls   = lock_falls;
    reports = vpp_beyond_reports;
    if (p_lock !== 1'b1) fail("LOCK low as REG_OFF rose");
    reg_off = 1'b1;
    wait_periods(80);
    if (lock_falls != falls || p_lock !== 1'b1)
      fail("LOCK fell with REG_OFF high and VPP beyond target");
    if (vpp_beyond_reports - reports < LOCK_REPORTS)
      fail("too few VPP reports beyond target with REG_OFF high");
    reg_off = 1'b0;
  endtask

  task automatic random_clock_stop;
    real stop_edge;
    int  skipped;
    stop_edge  = clk_edge_time;
    skipped    = int'($ceil(dut.park_delay_ns / HALF)) + random_range(0, 24);
    clock_held = 1'b1;
    clock_stops++;
    #(stop_edge + skipped * HALF + HALF / 2 - $realtime);
    clock_held = 1'b0;
  endtask

  task automatic random_supply_dip(input int low_edges);
    vdd = dut.vdd_fall - 0.05;
    supply_dips++;
    wait_edges(low_edges);
    vdd = VDD_NOMINAL;
  endtask

  initial begin
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("mode_changes=%d", mode_changes));
    void'($value$plusargs("shown=%d", shown));

    // power-up with EN low
    #1 en = 1'b0;
    wait_periods(8);
    en = 1'b1;

    // start-up with a false VPP report, then regulation, fast mode, 50 uA
    false_vpp_report($realtime);
    wait_periods(240);

    // standby at 5 uA
    i_vpp = LOAD_LIGHT;
    i_vbb = LOAD_LIGHT;
    stby  = 1'b1;
    wait_periods(200);
    pulse_en(7);
    wait_periods(120);
    stby  = 1'b0;
    i_vpp = LOAD_FULL;
    i_vbb = LOAD_FULL;
    wait_periods(120);

    // recycling off, then regulation off
    rec_en = 1'b0;
    wait_periods(80);
    rec_en = 1'b1;
    hold_lock_in_reg_off();
    wait_periods(160);

    // parks from regulation
    stop_clock_in_recycling();
    wait_periods(200);
    stop_clock_in_phase();
    wait_periods(200);
    dip_supply();
    wait_periods(200);
    drop_en_in_vbb_transfer();
    wait_periods(200);

    // random mode changes
    for (int change = 0; change < mode_changes; change++) begin
      case (random_range(0, 13))
        0, 1, 2: stby    = !stby;
        3, 4:    rec_en  = !rec_en;
        5:       reg_off = !reg_off;
        6, 7:    i_vpp   = random_load();
        8, 9:    i_vbb   = random_load();
        12:      random_clock_stop();
        13:      random_supply_dip(random_range(1, 24));
        default: pulse_en(random_range(1, 24));
      endcase
      case (random_range(0, 9))
        0:       wait_periods(random_range(200, 400));
        1, 2, 3: wait_periods(random_range(40, 200));
        default: wait_periods(random_range(2, 40));
      endcase
    end

    // regulation after the random part
    stby    = 1'b0;
    rec_en  = 1'b1;
    reg_off = 1'b0;
    i_vpp   = LOAD_FULL;
    i_vbb   = LOAD_FULL;
    wait_periods(200);

    // EN low in the middle of a period
    @(negedge clk) #3 en = 1'b0;
    en_pulses++;
    wait_periods(4);

    // every rule exercised
    for (int pump = 0; pump < 2; pump++) begin
      if (transfers[pump] == 0)    fail($sformatf("no %s transfer", pump_name[pump]));
      if (skips[pump] == 0)        fail($sformatf("no %s skip", pump_name[pump]));
      if (alternations[pump] == 0) fail($sformatf("no %s transfer after a skip", pump_name[pump]));
      if (recycles[pump] == 0)     fail($sformatf("no %s recycling", pump_name[pump]));
    end
    if (slots_fast == 0)        fail("no fast slot");
    if (slots_standby == 0)     fail("no standby slot");
    if (rec_held_off == 0)      fail("no dead slot with recycling held off by REC_EN");
    if (reg_off_overrides == 0) fail("no phase run by REG_OFF against its comparator");
    if (en_falls_standby == 0)  fail("no EN fall in standby");
    if (window_samples == 0)    fail("no sample in the regulation window");
    if (clock_stops < 3)        fail("no random clock stop");
    if (supply_dips == 0)       fail("no random supply dip");

    $display("checks = %0d", checks);
    $display("slots_fast = %0d", slots_fast);
    $display("slots_standby = %0d", slots_standby);
    $display("transfers_vpp = %0d", transfers[0]);
    $display("transfers_vbb = %0d", transfers[1]);
    $display("skips_vpp = %0d", skips[0]);
    $display("skips_vbb = %0d", skips[1]);
    $display("alternations_after_skip_vpp = %0d", alternations[0]);
    $display("alternations_after_skip_vbb = %0d", alternations[1]);
    $display("recycles_vpp = %0d", recycles[0]);
    $display("recycles_vbb = %0d", recycles[1]);
    $display("recycling_held_off = %0d", rec_held_off);
    $display("reg_off_overrides = %0d", reg_off_overrides);
    $display("en_pulses = %0d", en_pulses);
    $display("releases = %0d", releases);
    $display("park_entries = %0d", park_entries);
    $display("clock_stops = %0d", clock_stops);
    $display("supply_parks = %0d", supply_parks + supply_dips);
    $display("clock_low_recovery_us = %0.3f", clock_low_recovery_us);
    $display("clock_high_recovery_us = %0.3f", clock_high_recovery_us);
    $display("supply_recovery_us = %0.3f", supply_recovery_us);
    $display("en_transfer_recovery_us = %0.3f", en_transfer_recovery_us);
    $display("false_report_vpp_v = %0.3f", false_report_vpp);
    $display("false_report_lock_decisions = %0d", false_report_decisions);
    $display("false_report_settle_us = %0.3f", false_report_settle_us);
    $display("window_samples = %0d", window_samples);
    $display("vpp_min_v = %0.4f", vpp_min);
    $display("vpp_max_v = %0.4f", vpp_max);
    $display("vbb_min_v = %0.4f", vbb_min);
    $display("vbb_max_v = %0.4f", vbb_max);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
