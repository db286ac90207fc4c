// ============================================================================
// whalepump_model.sv           real-number model of the dual-rail generator
// ============================================================================

`timescale 1ns / 1ps

module whalepump_model (
  input  logic clk,
  input  logic en,
  input  logic stby,
  input  logic rec_en,
  input  logic reg_off,
  input  real  vdd,
  input  real  vref,
  input  real  i_vpp,
  input  real  i_vbb,
  output real  vpp,
  output real  vbb,
  output logic vpp_high,
  output logic vbb_low,
  output logic clk_ok,
  output logic vdd_ok,
  output logic gates_off,
  output logic cmp_clk,
  output logic p_up1,
  output logic p_dn1,
  output logic p_up2,
  output logic p_dn2,
  output logic p_chg1,
  output logic p_chg2,
  output logic p_off1,
  output logic p_off2,
  output logic p_rec,
  output logic p_lock,
  output logic n_up1,
  output logic n_dn1,
  output logic n_up2,
  output logic n_dn2,
  output logic n_gnd1,
  output logic n_gnd2,
  output logic n_out1,
  output logic n_out2,
  output logic n_rec,
  output logic park
);

  // --------------------------------------------------------------------------
  // Parameters from the block simulations
  // --------------------------------------------------------------------------
  // Defaults are hand figures at typical. The model bench replaces them with
  // plusargs from the block runs at its corner. The monitors and the gate
  // sense keep their defaults, figures inside their targets, until the bench
  // passes block figures for them.

  localparam real C_RAIL = 200e-12;

  real r_precharge = 100.0;    // VDD to VPP near VDD, on-resistance
  real i_precharge = 5e-3;     // VDD to VPP while VPP is low
  real c_boost     = 11e-12;   // VH reservoir, on VPP once VPP is above VDD
  real r_div_vpp   = 3.0e6;    // VPP sense string
  real r_div_vbb   = 2.2e6;    // VREF to VBB sense string
  real k_div_vpp   = 0.4;      // VPP tap ratio
  real k_div_vbb   = 6.0 / 11; // VBB tap ratio, from VREF
  real fast_vpp    = 1.0;      // VPP tap's fast ratio over its DC ratio
  real fast_vbb    = 1.0;
  real tau_div_vpp = 1e-6;     // time in which the tap settles to its DC ratio
  real tau_div_vbb = 1e-6;
  real offset_vpp  = 0.0;      // comparator_n, at its inputs
  real offset_vbb  = 0.0;      // comparator_p, at its inputs
  real delay_vpp   = 1.0;      // ns from cmp_clk to a decision
  real delay_vbb   = 1.0;

  real park_delay_ns  = 60.0;   // clock_monitor, last CLK edge to CLK_OK low
  real vdd_rise       = 1.64;   // supply_monitor thresholds
  real vdd_fall       = 1.60;
  real sense_delay_ns = 10.0;   // gate_sense, park to GATES_OFF

  initial begin
    r_precharge = plusarg_real("r_precharge", r_precharge);
    i_precharge = plusarg_real("i_precharge", i_precharge);
    c_boost     = plusarg_real("c_boost", c_boost);
    r_div_vpp   = plusarg_real("r_div_vpp", r_div_vpp);
    r_div_vbb   = plusarg_real("r_div_vbb", r_div_vbb);
    k_div_vpp   = plusarg_real("k_div_vpp", k_div_vpp);
    k_div_vbb   = plusarg_real("k_div_vbb", k_div_vbb);
    fast_vpp    = plusarg_real("fast_vpp", fast_vpp);
    fast_vbb    = plusarg_real("fast_vbb", fast_vbb);
    tau_div_vpp = plusarg_real("tau_div_vpp", tau_div_vpp);
    tau_div_vbb = plusarg_real("tau_div_vbb", tau_div_vbb);
    offset_vpp  = plusarg_real("offset_vpp", offset_vpp);
    offset_vbb  = plusarg_real("offset_vbb", offset_vbb);
    delay_vpp   = plusarg_real("delay_vpp", delay_vpp);
    delay_vbb   = plusarg_real("delay_vbb", delay_vbb);

    park_delay_ns  = plusarg_real("park_delay_ns", park_delay_ns);
    vdd_rise       = plusarg_real("vdd_rise", vdd_rise);
    vdd_fall       = plusarg_real("vdd_fall", vdd_fall);
    sense_delay_ns = plusarg_real("sense_delay_ns", sense_delay_ns);
  end

  // --------------------------------------------------------------------------
  // Pumps
  // --------------------------------------------------------------------------
  // The ideal doubler opens at 2 VDD and the ideal inverter at -VDD, each
  // with its flying capacitance, until the block runs say otherwise.

  pump_model #(.NAME("vpp"), .LEVEL_FIRST(1.6), .LEVEL_STEP(0.4),
               .V_OPEN(3.6), .C_FLYING(30e-12)) pump_vpp ();

  pump_model #(.NAME("vbb"), .LEVEL_FIRST(0.0), .LEVEL_STEP(-0.3),
               .V_OPEN(-1.8), .C_FLYING(20e-12)) pump_vbb ();

  // --------------------------------------------------------------------------
  // Rails
  // --------------------------------------------------------------------------
  // Loads and sense strings discharge the rails continuously, in the park as
  // well, where the output switches stay open and no transfer starts. While
  // VPP is below VDD the precharge switch pulls it up as a square-law device:
  // its saturated current while VDD - VPP exceeds vdsat = 2 i_precharge r_precharge,
  // and i_sat (2x - x^2), x = (VDD - VPP) / vdsat, in the triode region.
  // Above VDD the boosted supply's reservoir hangs on VPP as well.
  // Each transfer's step reaches the rail with the transfer's own time
  // constant, so the rails are advanced every 2.5 ns as well as on events.

  real last_update = 0.0;
  real vpp_pending = 0.0;
  real vbb_pending = 0.0;

  // rail levels as the divider strings have settled to them
  real vpp_slow = 0.0;
  real vbb_slow = 0.0;

  initial begin
    vpp = 0.0;
    vbb = 0.0;
  end

  function automatic real precharged(input real v, input real dt);
    real vdsat, knee, t_knee, x, u;
    vdsat = 2.0 * i_precharge * r_precharge;
    knee  = vdd - vdsat;
    if (v < knee) begin
      t_knee = (knee - v) * C_RAIL / i_precharge;
      if (dt <= t_knee) return v + i_precharge * dt / C_RAIL;
      v  = knee;
      dt = dt - t_knee;
    end
    // triode, i = i_sat (2x - x^2) with x = (vdd - v) / vdsat, solved exactly
    x = (vdd - v) / vdsat;
    if (x <= 0.0) return v;
    u = $ln(x / (2.0 - x)) - 2.0 * i_precharge * dt / (vdsat * C_RAIL);
    return vdd - vdsat * 2.0 / (1.0 + $exp(-u));
  endfunction

  function automatic real c_vpp;
    return vpp > vdd ? C_RAIL + c_boost : C_RAIL;
  endfunction

  task automatic advance;
    real dt, part;
    dt = ($realtime - last_update) * 1e-9;
    last_update = $realtime;
    if (dt <= 0.0) return;
    if (vpp < vdd) vpp = precharged(vpp, dt);
    vpp = vpp - (i_vpp + vpp / r_div_vpp) * dt / c_vpp();
    vbb = vbb + (i_vbb + (vref - vbb) / r_div_vbb) * dt / C_RAIL;
    vpp_slow = vpp - (vpp - vpp_slow) * $exp(-dt / tau_div_vpp);
    vbb_slow = vbb - (vbb - vbb_slow) * $exp(-dt / tau_div_vbb);
    part = vpp_pending * (1.0 - $exp(-dt / pump_vpp.tau(vpp)));
    vpp = vpp + part;
    vpp_pending = vpp_pending - part;
    part = vbb_pending * (1.0 - $exp(-dt / pump_vbb.tau(vbb)));
    vbb = vbb + part;
    vbb_pending = vbb_pending - part;
  endtask

  always #2.5 advance();
  always @(clk) advance();

  // A transfer starts when an output switch closes. The boosted shifters
  // draw their gate charge from VH, which is VPP once VPP is above VDD.
  always @(negedge p_off1 or negedge p_off2)
    if (en === 1'b1) begin
      advance();
      if (vpp > vdd) vpp = vpp - pump_vpp.gate_charge(vpp) / c_vpp();
      vpp_pending = vpp_pending + pump_vpp.transfer_step(vpp + vpp_pending, c_vpp());
    end

  always @(posedge n_out1 or posedge n_out2)
    if (en === 1'b1) begin
      advance();
      vbb_pending = vbb_pending + pump_vbb.transfer_step(vbb + vbb_pending, C_RAIL);
    end

  // --------------------------------------------------------------------------
  // Comparators
  // --------------------------------------------------------------------------
  // Each decides its delay after cmp_clk rises and holds through the reset.
  // A divider tap follows a rail change at once with its fast ratio and
  // reaches its DC ratio with the string's time constant:
  //   tap = k (v_slow + fast (v - v_slow)),  v_slow lagging v by tau_div.

  real tap_vpp, tap_vbb;

  always @(posedge cmp_clk) begin
    advance();
    tap_vpp = k_div_vpp * (vpp_slow + fast_vpp * (vpp - vpp_slow));
    tap_vbb = vref - k_div_vbb * (vref - vbb_slow - fast_vbb * (vbb - vbb_slow));
    fork
      #(delay_vpp) vpp_high = tap_vpp > vref + offset_vpp;
      #(delay_vbb) vbb_low  = tap_vbb < -offset_vbb;
    join
  end

  initial begin
    vpp_high = 1'b0;
    vbb_low  = 1'b0;
  end

  // --------------------------------------------------------------------------
  // Clock monitor
  // --------------------------------------------------------------------------
  // Every CLK edge restarts the timer, and CLK_OK falls once it runs out.
  // CLK_OK rises in the nonblocking region of the edge that restarts the
  // clock, as the monitor does within a nanosecond, so that edge never
  // clocks the enable synchroniser.

  int clk_edges = 0;

  task automatic clock_timer(input int edges);
    #(park_delay_ns);
    if (clk_edges == edges) clk_ok = 1'b0;
  endtask

  always @(clk) begin
    clk_edges++;
    clk_ok <= 1'b1;
    fork
      clock_timer(clk_edges);
    join_none
  end

  // the timer also runs from time zero, once the plusargs are read
  initial begin
    clk_ok = 1'b1;
    #0 clock_timer(0);
  end

  // --------------------------------------------------------------------------
  // Supply monitor
  // --------------------------------------------------------------------------
  // VDD_OK starts low, as the monitor's output stage does below its own
  // supply range, and moves only beyond the hysteresis.

  function automatic logic supply_ok(input logic was_ok);
    if (vdd > vdd_rise) return 1'b1;
    if (vdd < vdd_fall) return 1'b0;
    return was_ok;
  endfunction

  initial begin
    vdd_ok = 1'b0;
    #0 vdd_ok = supply_ok(vdd_ok);
  end

  always @(vdd) vdd_ok = supply_ok(vdd_ok);

  // --------------------------------------------------------------------------
  // Gate sense
  // --------------------------------------------------------------------------
  // GATES_OFF rises sense_delay_ns after the park begins with all four output
  // switches commanded open, and falls at once when either condition ends.

  logic outputs_parked;
  int   sense_changes = 0;

  assign outputs_parked = park === 1'b1 && p_off1 === 1'b1 && p_off2 === 1'b1 &&
                          n_out1 === 1'b0 && n_out2 === 1'b0;

  task automatic sense_timer(input int changes);
    #(sense_delay_ns);
    if (sense_changes == changes) gates_off = 1'b1;
  endtask

  initial gates_off = 1'b0;

  always @(outputs_parked) begin
    sense_changes++;
    if (outputs_parked)
      fork
        sense_timer(sense_changes);
      join_none
    else
      gates_off = 1'b0;
  end

  // --------------------------------------------------------------------------
  // Phase sequencer, the product RTL
  // --------------------------------------------------------------------------

  sequencer seq (
    .clk       (clk),
    .en        (en),
    .clk_ok    (clk_ok),
    .vdd_ok    (vdd_ok),
    .stby      (stby),
    .rec_en    (rec_en),
    .reg_off   (reg_off),
    .vpp_high  (vpp_high),
    .vbb_low   (vbb_low),
    .gates_off (gates_off),
    .cmp_clk   (cmp_clk),
    .p_up1     (p_up1),
    .p_dn1     (p_dn1),
    .p_up2     (p_up2),
    .p_dn2     (p_dn2),
    .p_chg1    (p_chg1),
    .p_chg2    (p_chg2),
    .p_off1    (p_off1),
    .p_off2    (p_off2),
    .p_rec     (p_rec),
    .p_lock    (p_lock),
    .n_up1     (n_up1),
    .n_dn1     (n_dn1),
    .n_up2     (n_up2),
    .n_dn2     (n_dn2),
    .n_gnd1    (n_gnd1),
    .n_gnd2    (n_gnd2),
    .n_out1    (n_out1),
    .n_out2    (n_out2),
    .n_rec     (n_rec),
    .park      (park)
  );

endmodule

// ============================================================================
// One pump, characterised at five rail levels
// ============================================================================
// Between two characterised levels a pump is an open-circuit level Voc and
// an output resistance R per transfer, |q| = |Voc - V| T / R into a held rail.
// Into the rail capacitance the flying capacitance T / R shares its charge:
//   dV = (Voc - V) C / (C + C_rail),  C = T / R.
// Beyond the characterised span the nearest pair extends. The gate charge
// is what the boosted shifters draw from VH for one transfer, and tau the
// time in which a transfer moves 1 - 1/e of its charge.

module pump_model #(
  parameter string NAME        = "vpp",
  parameter real   LEVEL_FIRST = 1.6,
  parameter real   LEVEL_STEP  = 0.4,
  parameter real   V_OPEN      = 3.6,
  parameter real   C_FLYING    = 30e-12
);

  localparam int  LEVELS     = 5;
  localparam real T_TRANSFER = 50e-9;
  localparam real SIGN       = LEVEL_STEP > 0 ? 1.0 : -1.0;

  real level       [LEVELS];
  real charge      [LEVELS];
  real gate_charge_at [LEVELS];
  real tau_at      [LEVELS];

  initial
    for (int k = 0; k < LEVELS; k++) begin
      level[k]  = plusarg_real($sformatf("%s_level_%0d", NAME, k),
                               LEVEL_FIRST + k * LEVEL_STEP);
      charge[k] = plusarg_real($sformatf("%s_charge_%0d", NAME, k),
                               SIGN * C_FLYING * (V_OPEN - level[k]));
      gate_charge_at[k] = plusarg_real($sformatf("%s_gate_charge_%0d", NAME, k), 0.0);
      tau_at[k] = plusarg_real($sformatf("%s_tau_%0d", NAME, k), 5e-9);
    end

  function automatic int span(input real v);
    int index = 0;
    for (int k = 1; k < LEVELS - 1; k++)
      if (LEVEL_STEP > 0 ? v > level[k] : v < level[k]) index = k;
    return index;
  endfunction

  function automatic real output_resistance(input int k);
    return SIGN * T_TRANSFER * (level[k + 1] - level[k]) / (charge[k] - charge[k + 1]);
  endfunction

  function automatic real open_level(input int k);
    return level[k] + SIGN * charge[k] * output_resistance(k) / T_TRANSFER;
  endfunction

  function automatic real transfer_step(input real v, input real c_rail);
    int  k;
    real c_flying;
    k        = span(v);
    c_flying = T_TRANSFER / output_resistance(k);
    return (open_level(k) - v) * c_flying / (c_flying + c_rail);
  endfunction

  // linear in the rail level across the span of two characterised levels
  function automatic real between(input real at_low, input real at_high,
                                  input int k, input real v);
    return at_low + (at_high - at_low) * (v - level[k]) / LEVEL_STEP;
  endfunction

  function automatic real gate_charge(input real v);
    int k = span(v);
    return between(gate_charge_at[k], gate_charge_at[k + 1], k, v);
  endfunction

  // transfer time constant, held between the two levels of its span
  function automatic real tau(input real v);
    int  k = span(v);
    real t = between(tau_at[k], tau_at[k + 1], k, v);
    real low = tau_at[k] < tau_at[k + 1] ? tau_at[k] : tau_at[k + 1];
    real high = tau_at[k] + tau_at[k + 1] - low;
    return t < low ? low : (t > high ? high : t);
  endfunction

endmodule

// ============================================================================
// Plusarg with a default
// ============================================================================

function automatic real plusarg_real(input string name, input real default_value);
  real value;
  if ($value$plusargs({name, "=%g"}, value)) return value;
  return default_value;
endfunction
