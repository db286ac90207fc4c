# Power-up and clock loss: design

## 1 Design

The generator parks its pumps whenever it cannot run them safely: when EN is low, when no CLK edge has arrived for a set time, and while VDD is below its range. Park is the disable state of the plan (Disable section): every output switch open, every charge and ground switch closed, the VPP bottom plates driven low and the VBB bottom plates driven high. A parked top plate is tied to VDD or VSS and its bottom plate is driven, so no top plate floats while the park lasts. VBB itself is not driven, and the VREF divider lifts it until the p-well junctions of the VBB ground switches conduct, unless the load holds it at ground.

Two small analog blocks report the two new conditions to the sequencer, and a third senses the output-switch gates for the second step of the park.

| Cell | Supply | Content | Target |
|---|---|---|---|
| clock_monitor | VDD | Schmitt input buffer, two edge-restarted timers (one discharged while CLK is high, one while it is low), each a weak current into a small capacitor with a Schmitt trigger; CLK_OK falls when either timer expires | no CLK edge for 40 to 100 ns parks, at every corner; never trips on a running 40 MHz clock with 40/60 duty; a CLK held at mid-rail parks; at most 1.5 uA |
| supply_monitor | VDD | res_xhigh_po divider of VDD against VREF in a continuous-time comparator with hysteresis, ANDed with a threshold-voltage detector that needs no reference; output low from VDD = 0 | VDD_OK rises between 1.60 and 1.68 V and falls at 1.55 V or above, at least 30 mV lower (not met on a slow ramp, where the string sets 25 mV), with mismatch; with VREF missing or following VDD it stays low below 1.0 V; at most 2.5 uA |
| well_park | VDD | a native device from VDD to each VPP switch well, gated by PARK | wells held up with their top plates while parked, so the first transfer after a supply ramp finds them there; off outside the park |
| gate_sense | VDD, VH, VBB | a park enable that asserts about 16 ns after PARK and releases at once, and CMOS gates sensing both VPP output-switch gates against VH and both VBB output-switch gates against VBB | GATES_OFF high only in park, after the enable delay, with all four output-switch gates within one thick-oxide threshold of their off levels; no static current |

The sequencer takes the three outputs as inputs. Its asynchronous reset is the AND of EN, CLK_OK and VDD_OK, so every park cause enters and leaves park through the same path.

## 2 Park in two steps

A park request clears the enable synchroniser at once, and the sequencer then moves in two steps without a clock.

1. Every top-plate switch opens, the recycling switches open, cmp_clk falls and the plate drivers take their park levels. The switch registers reset to all-open, so no switch closes in this step.
2. The charge and ground switches close once GATES_OFF is high. This closing is combinational on the park and GATES_OFF, so it needs no clock.

GATES_OFF is trusted only after the gate sense's own enable delay, longer than a shifter's swing at every corner, so a park decided just after a phase-slot edge, while an output gate is still swinging on, waits for it to swing back off. A charge or ground switch therefore never closes while an output switch of the same capacitor still conducts, which removes the short from VSS to VBB of a park entered during a VBB transfer. The drivers stop before the output switch opens, because the driver's turn-off path is a few fast stages while the shifter takes a latch flip. With all switches open a moving bottom plate only moves its floating top plate, and each top plate is tied by step 2: a VBB top plate rises from VBB towards VBB + VDRV and is pulled to VSS, and a VPP top plate falls from VPP towards VPP - VDRV and is pulled to VDD. If step 2 cannot happen, because VH or VDD - VBB is too low for the sense in a ramp or a brownout, the top plates float. A VPP top plate then falls no lower than VPP - VDRV, and VPP stays at or above VDD through the precharge device, while a VBB top plate only rises.

Release is the existing one with one more synchroniser stage. When all three conditions hold again, the first stage takes any metastability of a release close to a clock edge, the switch registers leave reset on the second slot clock, and the rest of the sequencer on the third. Step 2's closing ends on the second, every switch stays open for that clock, and the pumps then start exactly as from EN (plan, Start-up section): LOCK low, recycling not armed, and VH taken from the higher of VDD and VPP by the boost supply's own comparator.

## 3 Clock loss

The CLK input is a 40 MHz clock in both modes, since standby divides it inside the sequencer, so neither CLK level normally lasts longer than about 15 ns. Each timer of clock_monitor charges a capacitor from a weak PMOS current, and an NMOS discharges it while the buffered CLK is at the timer's level (high for the clock-held-low timer, low for the clock-held-high timer). A running clock resets each timer every period, well before the Schmitt trigger's threshold. A clock held at either level lets one timer charge past the threshold, and CLK_OK falls. The first CLK edge after the stop empties that timer, and CLK_OK rises within a few nanoseconds.

The delay is set by the case that needs it soonest. A clock that stops low in the second half of a dead slot freezes the recycling switch closed with both drivers three-stated, and at ff_hot the drivers' leakage (about 2.7 uA into 1.5 pF, 1.8 V/us) lifts a VPP top plate, which starts about 0.15 V below its well, to 0.3 V above it in about 0.25 us. A clock that stops while top plates float lets the load pull VBB away from a floating VBB top plate, which crosses 0.3 V about 1.1 us into the stop at tt. A timeout of at most 100 ns parks well before either, and 40 ns keeps 2.7 times the longest normal clock level. Park step 1 opens the recycling switch and re-drives the plates within the drivers' delay after CLK_OK falls. CLK must be free of runt pulses and extra edges, which the monitor cannot see.

## 4 Low supply

VDD_OK is low while VDD is below the rising threshold, so the sequencer stays in reset and the pumps stay parked through any ramp, however slow. The main detector compares a divider of VDD with VREF, so its threshold is as accurate as VREF and the resistor ratio. A VREF that is missing, late or following VDD reads as a low threshold, so a second detector built on transistor thresholds alone holds VDD_OK low below about 1.0 V at every corner, and the datasheet asks for VREF to be valid before VDD reaches 1.55 V. The falling threshold stays at 1.55 V or above, so the pumps never run far below the specified 1.7 V, and the hysteresis rejects ripple and load steps on VDD below about 25 mV. A supply that dips below the falling threshold parks the pumps, and when it returns they start again as from EN. The plate drivers' VDRV must ramp with VDD, as the Ports section of the plan requires.

No state that the sequencer keeps can be set by a comparator decision taken before VDD and VH are valid, because reset holds until VDD_OK rises and VH follows VDD through the boost supply's precharge device from the first volt.

## 5 A wrong decision never stalls a pump

The sequencer sets LOCK and arms recycling for a pump on its comparator's first report of the rail beyond target. A wrong report, for example while the rail is still below VDD, would leave LOCK high, and with LOCK high the boost supply can hold VH at VDD, which stalls VPP near 2 V. Each pump therefore counts its comparator's consecutive reports of the rail inside target (vpp_high or vbb_low low), and on the fourth in a row clears LOCK and disarms recycling, so the boost supply's comparator takes over VH again and the start-up continues. REG_OFF does not count. In regulation every transfer lifts its rail past target, so two such reports never follow each other. Four decisions last 0.2 us in fast mode and 0.8 us in standby.

## 6 Verification

The benches are listed below.

| Bench | Content | Figures |
|---|---|---|
| clock_monitor_block | running clock at two duties, CLK held low and held high, CLK at mid-rail | park delay for each level, release delay, false trips, supply current |
| supply_monitor_block | slow ramp up and down with ripple, a 1 us ramp, and ramps with VREF missing and following VDD | rising and falling thresholds, hysteresis, the reference-free trip, supply current, chatter |
| gate_sense_block | PARK raised with the gates off, then one gate of each kind swept on and off, at the highest VH and lowest VBB | enable delay, gate levels at which the sense changes, static current |
| clock_stop | whole generator with rails preset and 50 uA loads: CLK stopped low in the second half of a dead slot with recycling closed, restarted, stopped high in a phase slot with a VBB transfer, restarted, then EN falling during a VBB transfer | worst excursion of every top and bottom plate, park and release delays, each rail's recovery into its window, supply current while parked, overlap of a ground and an output switch |
| supply_ramp | VDD and VDRV ramped from zero in 1 us with EN tied to VDD and the loads ramping with them | worst excursions, VDD at which the park releases, time from the end of the ramp to each rail's window |
