// ============================================================================
// sequencer.sv                 phase sequencer of the two charge pumps
// ============================================================================

module sequencer (
  input  logic clk,
  input  logic en,
  input  logic clk_ok,
  input  logic vdd_ok,
  input  logic stby,
  input  logic rec_en,
  input  logic reg_off,
  input  logic vpp_high,
  input  logic vbb_low,
  input  logic gates_off,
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
  // Park and reset release
  // --------------------------------------------------------------------------
  // EN low, a lost clock or a low supply parks the pumps at once. The
  // release is retimed by a three-stage synchroniser on the slot clock, which
  // ticks every clock while reset holds the mode in fast. Its first stage
  // takes any metastability of a release close to a clock edge. The
  // top-plate switch registers leave reset one clock before the rest and
  // spend that clock with every switch open, so that no charge switch and
  // output switch of one capacitor change at the same edge.

  logic       run_ok;
  logic [2:0] enable_sync;
  logic       switch_reset_n;
  logic       reset_n;
  logic       slot_clk;
  logic       sample_clk;

  assign run_ok = en && clk_ok && vdd_ok;

  always_ff @(posedge slot_clk or negedge run_ok)
    if (!run_ok) enable_sync <= 3'b000;
    else         enable_sync <= {enable_sync[1:0], 1'b1};

  assign switch_reset_n = enable_sync[1];
  assign reset_n        = enable_sync[2];
  assign park           = !switch_reset_n;

  // --------------------------------------------------------------------------
  // Prescaler and clock gates
  // --------------------------------------------------------------------------
  // STBY is sampled at one slot boundary and takes effect at the next, so
  // that the gate enables below see a settled mode. The slot clock ticks at
  // the first edge of each slot and the sample clock falls in the middle of
  // its last period.

  logic       stby_sample;
  logic       standby;
  logic [1:0] prescale;
  logic       slot_end;
  logic       next_period_last;

  always_ff @(posedge slot_clk)
    stby_sample <= stby;

  assign slot_end         = !standby || prescale == 2'd3;
  assign next_period_last = slot_end ? !stby_sample : prescale == 2'd2;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)      prescale <= 2'd0;
    else if (slot_end) prescale <= 2'd0;
    else               prescale <= prescale + 2'd1;

  clock_gate slot_gate (
    .clk       (clk),
    .enable    (slot_end),
    .gated_clk (slot_clk)
  );

  clock_gate sample_gate (
    .clk       (clk),
    .enable    (next_period_last),
    .gated_clk (sample_clk)
  );

  // --------------------------------------------------------------------------
  // Slot state
  // --------------------------------------------------------------------------

  logic started;
  logic half_p, half_n;
  logic run_p, run_n;
  logic reached_p, reached_n;
  logic entering_dead;
  logic level_p, level_n;

  // next slot is a dead slot
  assign entering_dead = started && !cmp_clk;

  // bottom-plate level of the next slot, before three-stating
  assign level_p = half_p ^ run_p;
  assign level_n = half_n ^ run_n;

  always_ff @(posedge slot_clk or negedge reset_n)
    if (!reset_n) begin
      started <= 1'b0;
      cmp_clk <= 1'b0;
      standby <= 1'b0;
      half_p  <= 1'b0;
      half_n  <= 1'b0;
    end else begin
      started <= 1'b1;
      cmp_clk <= entering_dead;
      standby <= stby_sample;
      half_p  <= half_p ^ (entering_dead && run_p);
      half_n  <= half_n ^ (entering_dead && run_n);
    end

  // --------------------------------------------------------------------------
  // Comparator sampling
  // --------------------------------------------------------------------------
  // Sampled at the falling edge that ends the first half of the last period
  // of a dead slot. A pump that runs next with recycling armed floats its
  // drivers there and closes its recycling switch until the slot ends; a
  // pump that skips keeps its plates driven.

  logic recycle_p, recycle_n;
  logic run_next_p, run_next_n;
  logic [1:0] below_p, below_n;

  assign run_next_p = reg_off || !vpp_high;
  assign run_next_n = reg_off || !vbb_low;

  // A pump whose comparator reports its rail inside target in four decisions
  // in a row loses its lock and its recycling until the next report beyond
  // target, so that one wrong early report cannot hold VH at VDD and stall
  // the start-up. In regulation a transfer lifts the rail past target within
  // one or two decisions, so four in a row mean that the rail is not held.
  // Only the comparator counts, never REG_OFF.
  always_ff @(negedge sample_clk or negedge reset_n)
    if (!reset_n) begin
      run_p     <= 1'b1;
      run_n     <= 1'b1;
      reached_p <= 1'b0;
      reached_n <= 1'b0;
      below_p   <= 2'd0;
      below_n   <= 2'd0;
      recycle_p <= 1'b0;
      recycle_n <= 1'b0;
    end else begin
      if (cmp_clk) begin
        run_p <= run_next_p;
        run_n <= run_next_n;

        if (vpp_high) begin
          reached_p <= 1'b1;
          below_p   <= 2'd0;
        end else if (below_p == 2'd3) begin
          reached_p <= 1'b0;
        end else begin
          below_p <= below_p + 2'd1;
        end

        if (vbb_low) begin
          reached_n <= 1'b1;
          below_n   <= 2'd0;
        end else if (below_n == 2'd3) begin
          reached_n <= 1'b0;
        end else begin
          below_n <= below_n + 2'd1;
        end
      end
      recycle_p <= cmp_clk && rec_en && reached_p && run_next_p;
      recycle_n <= cmp_clk && rec_en && reached_n && run_next_n;
    end

  // --------------------------------------------------------------------------
  // Top-plate switches
  // --------------------------------------------------------------------------

  logic active_p, active_n;
  logic p_chg1_slot, p_chg2_slot, p_off1_slot, p_off2_slot;
  logic n_gnd1_slot, n_gnd2_slot, n_out1_slot, n_out2_slot;
  logic park_closed;

  // next slot is a phase slot that the pump runs
  assign active_p = reset_n && !entering_dead && run_p;
  assign active_n = reset_n && !entering_dead && run_n;

  always_ff @(posedge slot_clk or negedge switch_reset_n)
    if (!switch_reset_n) begin
      p_chg1_slot <= 1'b0;
      p_chg2_slot <= 1'b0;
      p_off1_slot <= 1'b1;
      p_off2_slot <= 1'b1;
      n_gnd1_slot <= 1'b0;
      n_gnd2_slot <= 1'b0;
      n_out1_slot <= 1'b0;
      n_out2_slot <= 1'b0;
    end else begin
      p_chg1_slot <= active_p && half_p;
      p_chg2_slot <= active_p && !half_p;
      p_off1_slot <= !(active_p && !half_p);
      p_off2_slot <= !(active_p && half_p);
      n_gnd1_slot <= active_n && half_n;
      n_gnd2_slot <= active_n && !half_n;
      n_out1_slot <= active_n && !half_n;
      n_out2_slot <= active_n && half_n;
    end

  // Park in two steps. Reset opens every switch at once, and the charge and
  // ground switches close only when the gate sense reports all four output
  // gates at their off levels, with no clock needed.
  assign park_closed = park && gates_off;

  assign p_chg1 = p_chg1_slot || park_closed;
  assign p_chg2 = p_chg2_slot || park_closed;
  assign p_off1 = p_off1_slot;
  assign p_off2 = p_off2_slot;
  assign n_gnd1 = n_gnd1_slot || park_closed;
  assign n_gnd2 = n_gnd2_slot || park_closed;
  assign n_out1 = n_out1_slot;
  assign n_out2 = n_out2_slot;

  // --------------------------------------------------------------------------
  // Bottom-plate drivers
  // --------------------------------------------------------------------------
  // The drivers hold their plates through the first half of every dead slot
  // and float only while the recycling switch is closed. The recycling gate
  // driver turns on about 1 ns late, so the drivers are off before the plates
  // are shorted. At the end of the slot the slot registers and cmp_clk switch
  // on the same edge, and the drivers' slow turn-on masks that skew.

  logic p_up1_slot, p_dn1_slot, p_up2_slot, p_dn2_slot;
  logic n_up1_slot, n_dn1_slot, n_up2_slot, n_dn2_slot;

  always_ff @(posedge slot_clk or negedge reset_n)
    if (!reset_n) begin
      p_up1_slot <= 1'b0;
      p_dn1_slot <= 1'b1;
      p_up2_slot <= 1'b0;
      p_dn2_slot <= 1'b1;
      n_up1_slot <= 1'b1;
      n_dn1_slot <= 1'b0;
      n_up2_slot <= 1'b1;
      n_dn2_slot <= 1'b0;
    end else begin
      p_up1_slot <= level_p;
      p_dn1_slot <= !level_p;
      p_up2_slot <= !level_p;
      p_dn2_slot <= level_p;
      n_up1_slot <= !level_n;
      n_dn1_slot <= level_n;
      n_up2_slot <= level_n;
      n_dn2_slot <= !level_n;
    end

  assign p_up1 = p_up1_slot && !p_rec;
  assign p_dn1 = p_dn1_slot && !p_rec;
  assign p_up2 = p_up2_slot && !p_rec;
  assign p_dn2 = p_dn2_slot && !p_rec;
  assign n_up1 = n_up1_slot && !n_rec;
  assign n_dn1 = n_dn1_slot && !n_rec;
  assign n_up2 = n_up2_slot && !n_rec;
  assign n_dn2 = n_dn2_slot && !n_rec;

  // --------------------------------------------------------------------------
  // Recycling and lock
  // --------------------------------------------------------------------------

  assign p_rec  = recycle_p && cmp_clk;
  assign n_rec  = recycle_n && cmp_clk;
  assign p_lock = reached_p;

endmodule

// ============================================================================
// Integrated clock gate
// ============================================================================
// Simulation uses a latch and an AND. Synthesis (SYNTHESIS defined) places
// the kit's sky130_fd_sc_hd__dlclkp_1 so that the flow times one gate cell.

module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gate (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gated_clk)
  );
`else
  logic enable_latched;

  always_latch
    if (!clk) enable_latched <= enable;

  assign gated_clk = clk && enable_latched;
`endif

endmodule
