# ullage-gate

ullage-gate is a time-gating macro for a wearable time-domain near-infrared oximetry chip on IHP
SG13G2. It opens a sub-nanosecond gate on one SPAD pixel and places it in 100 ps steps across the
3.2 ns period of a 312.5 MHz reference, so photon timing follows from the gate position alone and the
pixel needs no TDC. A 32-stage current-starved delay line is calibrated once at start-up by a
successive-approximation search of a 7-bit starve DAC against a bang-bang phase detector, so that
its 32 stages span one reference period. The search settles a half-LSB branch of the DAC as an
eighth decision, and a branch of three eighths of an LSB turned on with `done` centres the result on
the span in operation. Every tap drives one receiver, which sets the event's polarity ahead of the
two 32:1 muxes that pick the OPEN and CLOSE taps, a pulse former makes the gate, and an HV front end
arms the SPAD for the gate and latches a photon. The delay line, with the detector's replica of its
head drawn as a second head of its own row, and the phase detector are drawn by one klayout.db
script.

```
                 iref   code[6:0], fine, done
                   |     |
             +-----v-----v-+
             | starve_dac  |
             +------+------+
                    | vbn, vbp
                    v
 ref_clk --->+----------------------------+ tap0..tap31 +--------------+  gate  +----------------+
 arm, disarm | delay_line                 |------------>| gate_former  |------->| spad_frontend  |--> count
 op -------->| launch latch, lead-in,     |             | receivers,   |        | 2 level shift, |
 en, clear ->| 32 starved stages, buffers,|             | 2 x 32:1 TG  |        | recharge, HV   |<-> spad
             | replica head (mirrored)    |             | muxes, pulse |        | disarm, count  |
             +------+-------------+-------+             | former       |        +-------^--------+
                    | rclk        | tap32               +------^-------+                |
                    v             v                            | osel, csel             | clr
             +-------------------------+  early   +-------------------+
   en, clear | phase_detector          |--------->| ullage_logic (SV) |--> code, fine, done, arm,
 ----------->| enable gates, ramp-     |          | SAR calibration   |    disarm, op, en, clear
             | compare StrongARM,      |          +-------------------+<-- rst_n, start, ref_clk
             | output latch            |
             +-------------------------+
```

## Design

### Calibration

After reset the logic holds code 64, `fine` low, the launch latch reset and the detector's output
latch cleared. Eight reference cycles after `start` the search makes eight decisions, one for every
four reference periods, most significant bit first, with the half-LSB branch as the eighth trial
bit. Each slot launches one pulse a period wide at a rising edge (R0), and the detector compares tap
32 with the replica clock `rclk` at the next rising edge (R1). The decision is taken 1.5 periods
after the sample, since the detector takes up to 1.2 ns from the replica edge to `early` at the slow
corners, and the bias then settles for 1.5 periods before the next launch. A high `early` (the line
is shorter than a period) clears the trial bit. After the eighth decision `done` freezes the code and
turns on the centring branch. The line stays cleared for 12 more periods while the DAC's bias
recovers from `done`, then `op` rises, the detector's clock is gated off and the line carries the
reference. The gate is in use from the period launched at the fifth rising edge of `ref_clk` after
`op`, the 17th after `done`, once the stage bias lines have recovered from the start of switching
(see below). A count taken before then must be cleared with `clr`.

The DAC's shared gate line charges from the reference current alone, so the bias must have settled
from power-up before `start` rises: `start` may rise no earlier than 350 ns after the core supply and
`iref` are within their ranges. From a 5 ns ramp of both, the stage currents of the DAC with the line
and replica on its outputs came within 0.1 % of their final values 224, 262, 331 and 344 ns after the
ramp at ff_cold, tt, ss_cold and ss_hot (`signoff sim tests/cases/powerup.toml powerup`, schematic DAC,
extracted line). Only the first calibration after power-up is supported: after a reset from
operation, `done` falls and the stopped DAC branches rejoin the shared lines, which take on the order
of 100 reference cycles to recover, and the logic does not wait for them (see the open items).

| Quantity | Value |
|---|---|
| DAC law | I = I0 + code x Ilsb + fine x Ilsb/2 + done x 3 Ilsb/8 |
| Unit current at 20 uA `iref` | 0.89 uA; Ilsb is 2 units, I0 is 33 units |
| Decisions | 8, four reference periods each |
| Reference cycles from `start` to `done` | 44.0 (`top`, every corner) |
| Reference cycles from `start` to the gate in use | 60.4 (`top`, every corner) |

The unstarved part of a stage is the intrinsic gate delay of the process, so the DAC needs a current
ratio near 5 and the step at the calibrated code reaches about 77 ps at ff_cold (`gate`). The searched
half-LSB bit leaves a one-sided error within half a step. The launched edge of the search runs from
an idle line, while in operation every stage has switched half a period earlier, and the span in
operation comes out 0.07 to 0.22 step longer than the launched span at the same setting (`gate`,
`operation_shift_ps`). The centring branch of three eighths of an LSB takes out half the
quantisation and the typical part of that shift. When `done` rises, every switched-off branch is
stopped at its mirror and cascode gates, which leave the shared lines and are grounded, so the off
branches draw no current in operation. The pass devices that cut them leave their channel charge on
the shared lines, which fall by 2 to 3 mV at ff_cold and recover through the input loop in about
35 ns, so the line stays cleared for 12 periods after `done`. When `op` lets the line carry the
reference, its stages start to switch all at once and couple charge through the starve devices'
gates into `vbp` and `vbn` (about 2 to 3 mV at ff_cold), which the DAC's output diodes restore in
about three periods. The first period after `op` came 55 ps shorter than the settled span at ff_cold
and 27 ps at tt, and the fifth, the first in use, came within 0.2 ps of it at ff_cold, tt and ss_hot.
At ss_cold the span still moved by about 1 ps in the periods after, with the slow tail of the cut
(scratch runs of the `held` bench reading from `op`, at each corner's other search result).

### Phase detector

The detector's clock `rclk` comes from a replica of the line's head: the last cells of the line's row
are a second copy of the clock gates, the set and reset gates, the launch latch, the pass dummy, the
lead-in stage and its load stage, drawn from the same cells in the same placement and mirrored, so
that the two end dummies abut. `en` sets the replica where `arm` sets the line, `clear` resets it
where `disarm` resets the line, and its `op` input is grounded. The logic raises `en` on the falling
edge after a launch and drops it on the next, so the replica latch sets at R1 in the state that the
line's latch had at R0, and `rclk` rises through the gates that launched tap 0 one period earlier.
`clear` resets the replica at R3 of every slot and throughout reset.

`rclk` and tap 32 pass two identical chains in the detector, an enable gate (`en`) followed by a
ramp inverter onto one input of a StrongARM amplifier and a clock inverter. The `rclk` chain's clock
inverter clocks the amplifier, and the tap-32 chain's drives an identical dummy load. The amplifier
compares the two rising ramps, so the one ahead wins whatever its exact sampling instant, as long as
the clock lands while the ramps rise. Its outputs set or reset a NOR latch, which `clear` resets and
the logic reads 1.5 periods after the sample.

### Tap loads

Every tap of the line drives one receiver of the gate former (an inverter of 1.2/0.6 um in two
fingers) and a copy of the tap-side pair of the detector's enable gate. Behind the receiver an
inverter and an always-on transmission gate give each mux a leaf with its own edge direction, so
the OPEN mux sees every event as a falling leaf and the CLOSE mux as a rising one, and no polarity
correction follows the muxes. The leaves outside the selected block of four taps are held low, so
only four leaves a mux switch. `rclk` and tap 32 each carry the same receiver, with its leaves held
low, and the enable gate inside the detector. The schematic receivers on `rclk` and tap 32 matter:
extracted devices are modelled with a third less gate overlap than schematic ones, and the
detector's own receiver copies made `rclk` 17 ps fast at ss_cold.

The tap buffer is a 1.0/0.6 um inverter: at tt it takes about 90 ps on the slow starved edge and
moves by 4.4 ps a femtofarad of tap load (`gate`), a third of the former 0.4/0.2 um buffer's
sensitivity. The starve PMOS devices of the stages and the DAC's PMOS diode and copy are drawn at
0.2 um, the starve NMOS devices and the NMOS diode at 0.26 um, and the copy and both diodes carry
the whole branch current, so that their share of the mismatch is small against the stages' own.

### Layout

`layout/ullage_layout.py` draws the delay line and the phase detector with klayout.db, taking every
device size from the SPICE subcircuits. The 33 stages and the load dummy are one two-row cell (PMOS
over NMOS, 5.2 um pitch) placed in one row in the same orientation, with dummies at both ends. The
replica head is the line's head placed again, mirrored, after the line's end dummy: its gate blocks
take the device order found for the line's, its set and reset joins run at the same heights, and its
bias bars meet the line's where the two end dummies abut. In the extraction every net of the replica
head up to `rclk` is within 0.03 fF of its twin in the line's head. The detector is its sense block
alone, mirrored about the amplifier's cross-coupled pair, with `rclk` entering on one side and tap 32
on the other (0.94 fF each). Both cells pass the kit's DRC with no error and match their schematics in
LVS.

| Cell | Size | Area |
|---|---|---|
| `delay_line` | 314.1 x 7.1 um | 2243 um2 |
| `phase_detector` | 102.8 x 7.1 um | 729 um2 |

![Start of the drawn delay line: launch latch, end dummy, stages 0 and 1](doc/layout_core.png)

### Behavioural model

`rtl/ullage_model.sv` is a real-number SystemVerilog model of the core that the calibration logic
drives. The DAC gives `I = 0.89 uA x iref_scale x (33 + 2 code + fine + 3 done/4)`, a stage delays by
`a + b/I` and the lead-in (reference edge to tap 0) by `c + d/I`, tap k follows the launch latch by
the lead-in and k stages, and the detector compares tap 32 with the replica clock, tap 0's instant one
period after the launch, plus an offset. The `model` bench launches the extracted line with the
schematic DAC at codes 4 and 64 at each corner, fits `a` to `d`, runs the model in Icarus at two
settings that the fit did not use (code 16, and code 43 with the fine bit and `done`, which together
use every DAC branch that the fit settings leave off), and prints the worst error of its tap delays
(taps 0, 1, 8, 15, 16, 24, 31 and 32) against the transistors as `tap_delay_error_pct`. A planted DAC
fault (`tests/faults/dac_bit4_fingers_halved.patch`, bit 4's mirror drawn with bit 3's 16 unit fingers)
must fail the model's agreement; it is judged at typical in a project row of its own,
`model_tap_delay_typ`, so that the fault costs one model run.

The logic bench runs on the fits that `make model` writes to `tests/cases/model_fits.csv`. The `model`
bench reads the committed row of its corner before it simulates and prints `fit_drift_pct`, the worst
difference of the model's tap delays at the fit and held-out settings with the committed parameters
against its own fit, held to 2 percent by the project row `model_fit_drift`. A change to the line or
the DAC therefore fails CI until `make model` has renewed the committed fits.

`make model` fits the four corners and writes, under `build/model/`, the tap delays of every code and
fine bit at each corner and the model's calibration over `iref` from 0.9 to 1.1 in steps of 0.05.
Every record says that it comes from the model. The model has one stage law, so its tap DNL is zero
by construction; the tap DNL figures of this README come from the transistors.

### Logic and its flow

`flow/run.sh` runs the kit's stock OpenROAD flow (`$FLOW_HOME`, platform ihp-sg13g2) on the
calibration logic, from synthesis (Yosys with its built-in slang reader) to a routed design with
filler cells, at the slow and fast Liberty corners with a 5 percent derate on both. `ref_clk` is
constrained at 3.2 ns. Every flop is clocked on its falling edge, and the outputs must be settled
0.6 ns before the next rising edge, where the analog core uses them. The bench `flow` prints the worst
setup and hold slack over both corners and the count of detailed-route violations from the flow's
own reports: 0.12 ns of setup slack (slow corner, the `disarm` output), 0.065 ns of hold slack (fast
corner, the reset synchroniser) and no violation, for 31 flops on 2948 um2, in the CI run named below.

The bench `logic` runs the Icarus reset test, which fails on any unknown output, then the logic's
search on the behavioural model at each corner's fitted parameters (`tests/cases/model_fits.csv`,
written by `make model`) and at `iref` 0.9, 1.0 and 1.1. Each search must end within one LSB of the
model's best setting and within 100 cycles of `start`, and the bench prints the count of failed
checks. A planted logic fault (`tests/faults/sar_early_sense_inverted.patch`, the trial bit cleared
on the wrong sense of `early`) must raise that count. The gate-control logic that operation needs
(OPEN and width registers, sliding mode, count capture) is not built yet, nor are its checks in this
bench. Its plan is in `doc/gate_control.rst`.

## Results

The table is that of one whole `signoff run signoff/ullage_gate.toml`, the sign-off part of the
`.ci/run` named below. The delay line and the phase detector are simulated from their extracted
layouts in every bench; the DAC, the gate former and the front end are schematics with estimated
wire loads. Rows that it misses, and rows not built yet, stand in `signoff/pending` with their
reasons. The source column says which netlists made each row: extracted and schematic blocks
together, the behavioural model, or the logic alone.

<!-- results: begin -->
Generated by `make datasheet` (`ullage/datasheet.py`) from `build/signoff/ullage_gate`, `build/signoff/drift`, `build/signoff/held`.

| Row | Limit | Worst | Unit | Where | Values | Status | Source | Run |
|---|---|---|---|---|---|---|---|---|
| range_fast_end | at most 2.6 | 2.433 | ns | ss_hot iref_scale=0.9 | 12 | met | extracted and schematic | `build/signoff/ullage_gate` |
| range_slow_end | at least 3.8 | 4.793 | ns | tt iref_scale=1.1 | 12 | met | extracted and schematic | `build/signoff/ullage_gate` |
| slowest_line | at most 8 | 6.617 | ns | ss_cold iref_scale=0.9 | 12 | met | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl | at most 0.3 | 0.1664 | step | tt sample 13 | 20 | met | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl_stretch | at most 0.15 | 0.1664 | step | tt sample 13 | 20 | missed (stretch) | extracted and schematic | `build/signoff/ullage_gate` |
| span_error | at least -50, at most 50 | 35.2 | ps | ff_cold | 4 | met | extracted and schematic | `build/signoff/ullage_gate` |
| cal_cycles | at most 100 | 43.98 | cycles | ff_cold | 4 | met | extracted and schematic | `build/signoff/ullage_gate` |
| function_typ | at least 1 | 1 |  | tt | 1 | met | extracted and schematic | `build/signoff/ullage_gate` |
| function | at least 1 | 1 |  | tt | 4 | met | extracted and schematic | `build/signoff/ullage_gate` |
| core_power | at most 1000 | 967.2 | uW | tt | 1 | met | extracted and schematic | `build/signoff/ullage_gate` |
| gate_width | at least 0.4, at most 0.8 | 0.5865 | ns | ss_cold | 4 | met | extracted and schematic | `build/signoff/ullage_gate` |
| photon_outside | at most 0 | 0 |  | tt | 4 | met | schematic | `build/signoff/ullage_gate` |
| photon_inside | at most 0 | 0 |  | tt | 4 | met | schematic | `build/signoff/ullage_gate` |
| cal_code_error | at most 1 | 0.5 | LSB | tt iref_scale=0.9 | 3 | met | extracted and schematic | `build/signoff/ullage_gate` |
| model_tap_delay | at most 5 | 1.475 | % | ff_cold | 4 | met | model | `build/signoff/ullage_gate` |
| logic_bench | at most 0 | 0 |  | tt | 1 | met | logic | `build/signoff/ullage_gate` |
| logic_reset | at most 0 | 0 |  | tt | 1 | met | logic | `build/signoff/ullage_gate` |
| flow_setup_slack | at least 0 | 0.1954 | ns | tt | 1 | met | logic | `build/signoff/ullage_gate` |
| flow_hold_slack | at least 0 | 0.0642 | ns | tt | 1 | met | logic | `build/signoff/ullage_gate` |
| flow_violations | at most 0 | 0 |  | tt | 1 | met | logic | `build/signoff/ullage_gate` |
| tap32_jitter | at most 5 | 2.059 | ps | tt | 1 | met (stretch) | extracted and schematic | `build/signoff/ullage_gate` |
| span_error_operation | at least -50, at most 50 | 35.4 | ps | ff_cold | 4 | met | extracted and schematic | `build/signoff/ullage_gate` |
| span_periods | at least 6 | 6 |  | tt | 4 | met | extracted and schematic | `build/signoff/ullage_gate` |
| operation_cycles | at most 100 | 60.44 | cycles | ff_cold | 4 | met | extracted and schematic | `build/signoff/ullage_gate` |
| span_error_held | at least -50, at most 50 | -9.6 | ps | ff_cold held_code=13 held_fine=1 | 1 | met | extracted and schematic | `build/signoff/held` |
| held_periods | at least 4 | 4 |  | ff_cold held_code=13 held_fine=1 | 1 | met | extracted and schematic | `build/signoff/held` |
| detector_offset | at least -8, at most 8 | -1.307 | ps | ss_cold | 4 | met | extracted and schematic | `build/signoff/ullage_gate` |
| cal_half_step | at most 0.5 | 0.5 | LSB | tt iref_scale=0.9 | 3 | met | extracted and schematic | `build/signoff/ullage_gate` |
| cal_currents_monotonic | at least 1 | 1 |  | tt iref_scale=0.9 | 3 | met | extracted and schematic | `build/signoff/ullage_gate` |
| dac_monotonic | at least 1 | 1 |  | tt | 4 | met | schematic | `build/signoff/ullage_gate` |
| dac_monotonic_typ | at least 1 | 1 |  | tt | 1 | met | schematic | `build/signoff/ullage_gate` |
| model_tap_delay_typ | at most 5 | 0.392 | % | tt | 1 | met | model | `build/signoff/ullage_gate` |
| model_fit_drift | at most 2 | 0.001 | % | tt | 4 | met | model | `build/signoff/ullage_gate` |
<!-- results: end -->

Per corner, from the same run (`top`, whole circuit; `detector`; `gate`, trim search, then three
periods of the gate chain and a launch at the trimmed code with `done` high). The replica error is the
replica clock's delay from its reference edge less tap 0's from its own, on the last launch of the
search. The operation shift is the span in operation less the launched span at the same setting.

| Corner | Calibrated code, fine bit | Span error, fifth period (ps) | Worst period in use (ps) | Replica error (ps) | Detector offset (ps) | Operation shift (ps) | Step at the trimmed code (ps) | Tap buffer, rise and fall (ps) | Macro and reference power (uW) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 15, 1 | +15.3 | +15.7 | -3.8 | -0.9 | +8.1 | 67.9 | 89.2, 94.9 | 913 |
| ss_hot | 31, 1 | -16.5 | -16.5 | -7.5 | -1.2 | +2.0 | 30.8 | 110.5, 114.9 | 809 |
| ss_cold | 33, 1 | -13.4 | -14.6 | -7.3 | -1.3 | +1.9 | 25.6 | 108.1, 115.2 | 822 |
| ff_cold | 13, 0 | +35.2 | +35.4 | -1.3 | -0.3 | +16.5 | 77.2 | 68.4, 77.4 | 1108 |

`top` reads the span in every period in which the gate is in use, from its first launch to the end of
its run (six periods), and the SPAD-node edges in the period of its outside photon, where no `clr`
pulse falls. It also prints each decision of the search, and names the other result of the nearest
one: its launched setting where tap 32 came out ahead of `rclk`, else the setting below it. A detector
offset as large as that decision's margin would end the search there. The `held` bench holds the
whole circuit at that setting from `done` on and reads every period in use. It runs at ff_cold in CI
and at every corner with `make held`, which gave the other results below; the rest come from the CI
run.

| Corner | Searched result, worst period in use (ps) | Nearest decision, tap 32 behind `rclk` (ps) | Other result, worst period in use (ps) |
|---|---|---|---|
| tt | 15, 1: +15.7 | 16, 0: -18.5 | 16, 0: -18.5 |
| ss_hot | 31, 1: -16.5 | 31, 1: +7.5 | 31, 0: -2.5 |
| ss_cold | 33, 1: -14.6 | 34, 0: -2.7 | 34, 0: -22.7 |
| ff_cold | 13, 0: +35.4 | 13, 1: -2.9 | 13, 1: -9.6 |

The span error that the search can leave is the worse of the two results, 18.5, 16.5, 22.7 and
35.4 ps, which leaves at least 14.6 ps of the span limit for supply and temperature drift after
calibration: the line must be calibrated again after 5.3 mV of core supply (ss_cold) or 7.8 K
(ff_cold), by the drift table of the datasheet.
The replica error is within 5 ps at tt and ff_cold but reaches -7.3 to -7.5 ps at the slow corners,
where `rclk` and tap 32 still run ahead of tap 0 (see the open items).

Core power at tt is 967 uW: the macro and reference current draw 913 uW (DAC 145, line and replica
400, gate former 221, front end 93, interface buffers 31, reference current and rest 24 uW, `top` by
block), and the calibration logic 53.7 uW in operation (post step of `top`: the logic mapped by Yosys
onto the kit cells, run on their transistor netlists from reset to operation at tt). Its clock gate
stops every flop but the five that gate reference edges. Core power binds at tt only. The photon rows
are measured with the bench SPAD at 20 V breakdown and 2.5 V excess bias; other excess biases were
not run.

Tap DNL under mismatch (`line_dnl`, 20 samples, extracted line and schematic DAC) is 0.166 step worst
at tt in the CI run, and 0.209 step at ss_cold and 0.206 step at ff_cold in runs outside CI
(`signoff sim signoff/ullage_gate.toml line_dnl --corner ss_cold --samples 20`, and ff_cold). With
mismatch switched off in one group of devices at a time (9 samples at tt, kit flag `mm_ok`, scratch
runs on the line of this release before its replica head), the worst sample was:

| Devices without mismatch | Former line | This line |
|---|---|---|
| none | 0.399 | 0.195 |
| DAC output diodes, copy and branches | 0.316 | 0.160 |
| stage starve devices | 0.398 | 0.160 |
| stage switches | 0.360 | 0.198 |
| tap buffers | 0.247 | 0.117 |

Switching one group's mismatch off changes every later random draw, so each row is a sample set of
its own, not the same samples with one group fixed. The tap buffers still carry the largest share,
then the DAC and the stage starve devices about equally.

The calibration proof (`cal`) sweeps the starve currents over all 256 settings of code and fine bit
from operating points, then simulates the line's span at the five settings around the searched one.
The best setting is taken from that window, which must hold it in its interior; with the currents
rising over every setting (row `cal_currents_monotonic`) it is then the best setting of the whole
range.

The runs behind these figures:

- The whole `.ci/run` in a fresh clone of 49e5b03, with a read-only copy of the shared folder beside
  it and an empty HOME, on 8 cores, 2026-12-23: 26.0 minutes of wall time and **138.6 CPU minutes**
  (user time; 0.9 minutes of system time), inside the bound of 150. It ended `SIGNOFF PASS` for
  `signoff/ullage_gate.toml` (every row met, the three planted faults caught, the committed logic
  netlist equal to the one built) and `SIGNOFF OPEN` for `signoff/delay_line.toml` and
  `signoff/phase_detector.toml`, whose analog rows wait for a drawn DAC (see the open items); the
  layout fault was caught by LVS of the delay line. The commit after it changes the datasheet, one
  sentence of its generator, the README and the open items; pytest was run again, CI was not. The CPU
  time was measured on this session's machine; the same `.ci/run` has taken between 59.5 and 145.5
  CPU minutes on other machines.
- This release adds to CI the `held` bench at ff_cold (about six CPU minutes) and four periods in
  which the line carries the reference before the gate is in use in every `top` run. The release
  before took 116.7 CPU minutes in an earlier session.
- Outside CI: `make held` at the four corners, each at its other search result (schematic DAC, gate
  former and front end, extracted line and detector), and `make drift` again for the datasheet.
- `top` runs at a relative tolerance of 1e-4 with trtol set back to 7 for its XSPICE parts. At ff_cold
  its readings lay 2.8 to 4.1 ps above a run at trtol 1 with a 5 ps step, while a run at 1e-3 searched
  to 13, 1 rather than 13, 0 and read the periods after `done` up to 52 ps lower (scratch runs before
  the recovery wait; see the open items).
- The crossings of supply, temperature and passives against transistors, each block's shortest
  bench once outside CI, are in `doc/crossings.rst`: every bench met its rows there.
- The opening sweep (`signoff sim tests/cases/opening.toml opening`, outside CI), with the receivers
  that set the polarity ahead of the muxes, on the line of this release before its tap buffer and bias
  change: opening error 0.042 step and opening DNL 0.065 step at tt, 0.266 and 0.085 step at ff_cold
  (0.365 and 0.380 at tt with the former gate former). Every opening follows its own tap within
  0.025 step; at ff_cold most of the error is the span growing over the first periods of operation,
  which the sweep takes from the first. At ss_cold one step of the sweep lands while the opening edge
  is still in the mux (see the design failures); ss_hot was not run.

The open items in `signoff/pending` are chiefly the analog rows that wait for a drawn DAC, the
detector's offset under mismatch (run outside CI), the opening sweep outside CI and at the slow
corners, and the gate-control logic with its checks in the logic bench.

## Use

The project needs `ngspice` (45, with XSPICE `d_cosim` and its Icarus bridge `ivlng`), Icarus
Verilog, OpenROAD-flow-scripts (`FLOW_HOME`, default `/opt/orfs/flow`) with OpenROAD and Yosys, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with NumPy, pytest and Matplotlib, a Python
with KLayout's `klayout.db` module (`PYTHON_EXE`, default `/opt/eda/bin/python3`), and `signoff`, the
sign-off command that runs the benches at the corners, checks the drawn blocks and judges every row
of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every
failure is on the list of open items in `signoff/pending`, which CI prints.

    make typ OPEN=10 CLOSE=16 PHOTON=1.2n   # whole circuit at typical, one photon
    make test                               # layout, pytest, the logic reset test, then signoff run

PHOTON is counted from the window origin, the SPAD-node opening that OPEN = 0 would give in the same
period. Other targets: `make corners` and `make mc` (corner and mismatch benches), `make cal` (the
calibration proof), `make opening` (the opening sweep at every corner, outside CI), `make drift` (the span's
drift with core supply and temperature at the frozen code, outside CI), `make held` (the whole
circuit held at each corner's other search result, outside CI but for ff_cold), `make layout`
(the GDS of both drawn cells under `build/layout`), `make extract` (their extracted netlists under
`build/extracted`), `make rtl` (the Icarus model for `d_cosim`), `make model` (the behavioural model
fitted at the four corners, and its records), `make flow` (the logic's OpenROAD flow) and `make
datasheet RUNS="build/signoff/ullage_gate build/signoff/drift build/signoff/held"`, whose first run is
a whole sign-off run and whose later runs add the drift table and the held results.

## Files

| Folder | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block, and the analog top `ullage_gate` |
| `layout/` | the klayout.db script that draws the delay line and the phase detector |
| `rtl/` | calibration logic `ullage_logic` with its SAR, the `d_cosim` wrapper and the behavioural model |
| `flow/` | the OpenROAD flow script of the logic, its constraints and the report reader |
| `tb/` | bench decks, the bench SPAD model, the tap load and a copy of the line's stage |
| `ullage/` | timing measurement, trim search and the command benches |
| `tests/` | pytest cases, the Icarus reset test, the planted faults and own test inputs |
| `signoff/` | the configurations (the macro, the drawn line, the drawn detector), the locked limits and the list of open items |
| `doc/` | datasheet, design review findings, design failures and plots |
