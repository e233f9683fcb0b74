# ullage-gate datasheet

ullage-gate is a time-gating macro for a time-domain near-infrared oximetry pixel on IHP SG13G2. It opens a
sub-nanosecond gate on one SPAD and places it in steps of one thirty-second of the reference period, so
photon timing follows from the gate position alone and the pixel needs no TDC. A 32-stage current-starved
delay line is calibrated once at start-up by a successive-approximation search of a 7-bit starve DAC
against a bang-bang phase detector, so that its 32 stages span one reference period. Two 32:1
transmission-gate muxes pick the OPEN and CLOSE taps, a pulse former makes the gate, and an HV front end
arms the SPAD for the gate and latches a photon.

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

## Pins

The pins are those of the analog top `ullage_gate`. The calibration logic `ullage_logic` drives the DAC
and control inputs through kit buffers and reads `early`.

| Pin | Direction | Description |
|---|---|---|
| `ref_clk` | in | Reference clock |
| `iref` | in | Reference current sunk by the starve DAC |
| `code[6:0]` | in | Starve DAC code from the calibration logic |
| `fine` | in | Half-LSB branch of the DAC, the search's eighth trial bit |
| `done` | in | Quarter-LSB branch of the DAC, asserted when the search ends |
| `arm` | in | Launch latch arm, changes on the falling reference edge |
| `disarm` | in | Launch latch reset, high in reset |
| `op` | in | Operation, the line carries the reference |
| `en` | in | Phase detector clock enable |
| `clear` | in | Clears the phase detector's output latch, high in reset |
| `osel[4:0]` | in | OPEN tap number, static during operation |
| `csel[4:0]` | in | CLOSE tap number, static during operation |
| `clr` | in | Clears the count latch |
| `early` | out | Phase detector decision, high when the line is shorter than a period |
| `count` | out | High when a photon was detected inside a gate since the last `clr` |
| `spad` | inout | SPAD anode, from ground to `vddh`; photon rows measured with the bench SPAD at 20 V breakdown and 2.5 V excess bias |
| `vdd` | supply | Core supply |
| `vddh` | supply | Front-end supply |
| `vss` | supply | Ground |

## Operating conditions

| Quantity | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Core supply `vdd` | 1.08 | 1.2 | 1.32 | V |
| Front-end supply `vddh` | 2.97 | 3.3 | 3.63 | V |
| Temperature | -20 | 27 | 85 | C |
| Reference current `iref` | 18 | 20 | 22 | uA |
| Reference clock `ref_clk` | | 312.5 | | MHz |

Every row is judged at the corners below, and the rows with an `iref_scale` point also at the ends of the
reference current range.

| Corner | Process | `vdd` (V) | `vddh` (V) | Temperature (C) | Resistors, capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.2 | 3.3 | 27 | typical |
| ss_hot | ss | 1.08 | 2.97 | 85 | wcs, wcs |
| ss_cold | ss | 1.08 | 2.97 | -20 | wcs, wcs |
| ff_cold | ff | 1.32 | 3.63 | -20 | bcs, bcs |

## Delay line and starve DAC

The starve DAC sets the stage current `I = 0.89 uA x (33 + 2 code + fine + 3 done/4)` at the nominal
reference current and scales with it. A stage delays by `a + b/I`, and the lead-in from the reference
edge to tap 0 by `c + d/I`. The `model` bench fits the four parameters at each corner from launches of
the line and DAC on transistors at two codes, then compares the model with two launches at settings that
the fit did not use. The behavioural model `rtl/ullage_model.sv` uses these laws.

| Corner | a (ps) | b (ns x uA) | c (ps) | d (ns x uA) | Worst tap delay error (%) |
|---|---|---|---|---|---|
| tt | 36.2 | 3.667 | 376.4 | 4.736 | +0.39 |
| ss_hot | 60.0 | 3.444 | 602.7 | 4.356 | +0.79 |
| ss_cold | 56.1 | 4.026 | 597.8 | 5.068 | +1.35 |
| ff_cold | 22.4 | 4.188 | 258.2 | 4.590 | -1.48 |

![Launch span against code at each corner, model law and transistor launches](span_vs_code.png)

The lines are the model's law at each corner. The points are transistor launches: the two fit codes and
the two held-out settings of the `model` bench, and the ends of the `dac_range` bench (codes 0 and 127),
which the fit did not use. The grey line is the reference period.

![Starve current against code at every corner, from the DAC sweep](current_vs_code.png)

![Calibrated tap DNL under mismatch at the typical corner](tap_dnl.png)

The tap DNL comes from the `line_dnl` bench, which trims the line at the typical corner for each
mismatch sample. The grey lines are the limit of row `tap_dnl`.

## Calibration

After reset the logic holds code 64 with `fine` and `done` low, the launch latch reset and the detector's
output latch cleared. Eight reference cycles after `start` the search makes eight decisions, most
significant bit first, with the half-LSB branch (`fine`) as the eighth trial bit. Each decision takes four
reference periods. A pulse one period wide is launched at a rising edge, the detector samples tap 32 at the
next rising edge through its replica of the path ahead of tap 0, and the logic reads `early` 1.5 periods
after the sample. A high `early` means that the line is shorter than a period and clears the trial bit.
After the eighth decision `done` is asserted, which freezes the code, turns on the centring branch of
three eighths of an LSB and stops the branches that are off. The switches that stop them move the DAC's
shared gate and cascode lines by a few millivolts, which the input loop takes about 35 ns to restore, so
the line stays cleared for 12 more periods. Then `op` rises, the detector's clock is gated off and the
line carries the reference. Its stages, which start to switch all at once, couple charge through the
starve devices' gates into `vbp` and `vbn`, which the DAC's output diodes restore in about three periods.
The gate is in use from the period launched at the fifth rising edge of `ref_clk` after `op`, the 17th
after `done`. A count taken before then must be cleared with `clr`.

| Phase | Reference periods | Action |
|---|---|---|
| Reset | while `rst_n` is low | code 64, `disarm` and `clear` high |
| Settle | 8 | DAC moves to code 64 from a bias already settled since power-up |
| Decisions 1 to 7 | 4 each | code bits 6 to 0 |
| Decision 8 | 4 | `fine` |
| Recover | 12 | `done` high, line cleared while the DAC bias recovers |
| Start | 4.5 | `op` high, detector clock gated, line carries the reference while the stage bias recovers |
| Operation | | gate in use from the fifth rising edge after `op` |

The bias must have settled from power-up before `start` rises, because the DAC's shared gate line
charges from the reference current alone. `start` may rise no earlier than 350 ns after the core supply
and `iref` are within their ranges. From a 5 ns ramp of both, the stage currents of the DAC with the
line and replica on its outputs came within 0.1 % of their final values 224, 262, 331 and 344 ns after
the ramp at ff_cold, tt, ss_cold and ss_hot (`signoff sim tests/cases/powerup.toml powerup`, schematic
DAC, extracted line).

The whole-circuit bench (`top`) calibrates at each corner with the logic in Icarus and then runs the gate.
The span error before calibration is that of the first launch, at code 64. The span error after it is
read in the fifth period of operation, and the worst span error over every period in which the gate is in
use, from its first launch to the end of the run (six periods). The replica error is the
replica clock's delay from its reference edge less that of tap 0, on the last launch of the search. The
insertion delay runs from the reference edge to the window origin, the SPAD-node opening that OPEN = 0
would give in the same period.

| Corner | Code, fine bit | Cycles from `start` to `done` | Cycles from `start` to the gate in use | Span error before (ps) | Span error after (ps) | Worst span error in use (ps) | Replica error (ps) | Insertion delay (ns) | Macro and reference power (uW) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 15, 1 | 43.98 | 60.44 | -1218.7 | +15.3 | +15.7 | -3.8 | 1.94 | 913 |
| ss_hot | 31, 1 | 43.98 | 60.44 | -490.7 | -16.5 | -16.5 | -7.5 | 3.03 | 809 |
| ss_cold | 33, 1 | 43.98 | 60.44 | -491.3 | -13.4 | -14.6 | -7.3 | 3.00 | 822 |
| ff_cold | 13, 0 | 43.98 | 60.44 | -1550.1 | +35.2 | +35.4 | -1.3 | 1.34 | 1108 |

The span error is kept by part. The search sets tap 32 against the replica clock plus the detector's
offset, so the replica error and the offset pass into the span. The operation shift is the span in
operation less the launched span at the same setting with `done` high (`gate` bench). What remains is
the quantisation of the search, whose result lies within half a step at the calibrated code before the
centring branch takes three eighths of a step off, and the bias settling before the last launch.

| Corner | Replica (ps) | Detector offset (ps) | Operation shift (ps) | Quantisation and settling (ps) | Half step (ps) | Span error (ps) |
|---|---|---|---|---|---|---|
| tt | -3.8 | -0.9 | +8.1 | +12.0 | 34.0 | +15.3 |
| ss_hot | -7.5 | -1.2 | +2.0 | -9.8 | 15.4 | -16.5 |
| ss_cold | -7.3 | -1.3 | +1.9 | -6.7 | 12.8 | -13.4 |
| ff_cold | -1.3 | -0.3 | +16.5 | +20.3 | 38.6 | +35.2 |

The span at the frozen code moves with the core supply and the temperature, and the line must be
calibrated again before either has used up the margin of the span error. The `drift` bench launches the
line at the trimmed code at 10 mV and 5 K either side of each corner. The margin is what the span limit
leaves of the span error that the search can leave. A decision that lies near the period can end the
search on one other setting, the launched one where the line came out short, else the one below it.
`top` names that other result from the search's nearest decision, and the `held` bench holds the whole
circuit there from `done` on (`make held`). The span error that the search can leave is the worse of
the two results' worst periods in use. Where that leaves no margin, the interval is zero.

From `build/signoff/drift`, with the span error of `build/signoff/ullage_gate`:

| Corner | Span per mV of core supply (ps) | Span per kelvin (ps) | Searched result, worst period in use (ps) | Other result, worst period in use (ps) | Supply change to the limit (mV) | Temperature change to the limit (K) |
|---|---|---|---|---|---|---|
| tt | -1.74 | -1.79 | 15, 1: +15.7 | 16, 0: -18.5 | 18.1 | 17.6 |
| ss_hot | -4.49 | -1.03 | 31, 1: -16.5 | 31, 0: -2.5 | 7.5 | 32.5 |
| ss_cold | -5.11 | -0.26 | 33, 1: -14.6 | 34, 0: -22.7 | 5.3 | 103.0 |
| ff_cold | +0.02 | -1.87 | 13, 0: +35.4 | 13, 1: -9.6 | 929.9 | 7.8 |

The line must be calibrated again when the core supply has moved
by 5.3 mV or the temperature by 7.8 K since the last calibration, the smallest of these
changes over the corners.
The bench's reference current is ideal, so the drift of `iref` itself comes on top. A second
calibration is not supported yet: after a reset from operation, `done` falls and the stopped DAC
branches rejoin the shared bias lines, which take on the order of 100 reference cycles to recover,
and the logic does not wait for them. Only the first calibration after power-up is specified.

## Power

The power of the macro and the reference current is read in `top` over one period of operation with
no photons, by block from the macro's supply monitors.

| Corner | DAC | Delay line and replica | Phase detector | Gate former | Front end, core side | Reference and logic buffers | Reference current and rest | Macro and reference |
|---|---|---|---|---|---|---|---|---|
| tt | 145 | 400 | 0 | 221 | 93 | 31 | 24 | 913 |
| ss_hot | 192 | 324 | 0 | 177 | 71 | 25 | 22 | 809 |
| ss_cold | 204 | 324 | -0 | 176 | 71 | 25 | 22 | 822 |
| ff_cold | 144 | 508 | 0 | 274 | 118 | 38 | 27 | 1108 |

The calibration logic runs on the core supply too. Its clock gate stops every flop but the five that
gate reference edges once `op` is set. The post step of `top` runs the logic, mapped by Yosys onto the
kit's cells, on their transistor netlists at the typical corner, from reset through its search with
`early` held low to operation, and reads its power over four periods of operation at 312.5 MHz.
The core power is the sum, and only the typical corner is bound by the limit of 1000 uW.

| Corner | Macro and reference (uW) | Calibration logic (uW) | Core power (uW) |
|---|---|---|---|
| tt | 913 | 53.7 | 967 |

The calibration proof (`cal`) runs the same search on the line, DAC and detector at the typical corner
and compares its result with the best setting from the launch spans around it.

| Point | Searched code, fine bit | Best code, fine bit | Code error (LSB) | Currents rising | Cycles |
|---|---|---|---|---|---|
| tt, iref_scale 0.9 | 18, 1 | 19, 0 | 0.5 | yes | 44.00 |
| tt, iref_scale 1.0 | 15, 1 | 16, 0 | 0.5 | yes | 44.00 |
| tt, iref_scale 1.1 | 13, 0 | 13, 1 | 0.5 | yes | 44.00 |

## Gate and photon detection

The photon figures hold for the bench SPAD at 20 V breakdown and 2.5 V excess bias, the bias of the
`photon` and `top` benches. Other excess biases were not run.

The gate former selects tap OPEN with one mux and tap CLOSE with the other, and the pulse former makes the
gate once per period. The front end passes both edges through matched level shifters, arms the SPAD at
the opening and disarms it at the closing, and its count latch listens only while the SPAD is armed.
The `gate` bench trims the line, then runs the gate chain with taps six apart.

| Corner | Trimmed code | Step at that code (ps) | Odd and even step difference (step) | Tap buffer, rising and falling tap (ps) | Tap buffer load sensitivity, rising and falling (ps/fF) | Gate width at the SPAD node (ns) |
|---|---|---|---|---|---|---|
| tt | 16 | 67.9 | +0.034 | 89.2, 94.9 | 4.34, 4.56 | 0.599 |
| ss_hot | 31 | 30.8 | +0.052 | 110.5, 114.9 | 6.27, 6.22 | 0.605 |
| ss_cold | 33 | 25.6 | +0.094 | 108.1, 115.2 | 5.95, 5.96 | 0.587 |
| ff_cold | 14 | 77.2 | +0.077 | 68.4, 77.4 | 3.20, 3.69 | 0.588 |

![Gate width at the SPAD node over corners, gate bench](gate_width.png)

![Photon sweep across both gate edges at each corner](photon_sweep.png)

The `photon` bench drives the front end and the bench SPAD with a gate from a bench source and sends
one photon a period, moving in steps across each edge, with `clr` between photons. Time is counted from
the opening at the SPAD node, and the shaded bar is the gate there. A filled point was counted.

## Layout

`layout/ullage_layout.py` draws the delay line and the phase detector with klayout.db. The stages are one
two-row cell placed in one row with dummies at both ends.

![Start of the drawn delay line: launch latch, end dummy, stages 0 and 1](layout_core.png)

## Results

Generated by `make datasheet` (`ullage/datasheet.py`) from `build/signoff/ullage_gate`, `build/signoff/drift`, `build/signoff/held`,
which ended with verdict PASS in signoff 1.6c. A later run replaces the rows that it measured.
Every figure comes from ngspice, Icarus or the OpenROAD flow. The source column gives the netlists of
the bench behind each row, and `model` marks the model's agreement with the transistors. Rows that are
missed or not measured are listed with their reasons in `signoff/pending`.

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

The netlists of each bench in the run, of the project's own cells (kit standard cells are not listed):

| Bench | Points | Extracted | Schematic |
|---|---|---|---|
| `dac_range` | 12 | `delay_line` | `starve_dac` |
| `line_dnl` | 20 | `delay_line` | `starve_dac` |
| `photon` | 4 | none | `spad_frontend` |
| `top` | 4 | `delay_line`, `phase_detector` | `starve_dac`, `gate_former`, `spad_frontend` |
| `held` | 1 | `delay_line`, `phase_detector` | `starve_dac`, `gate_former`, `spad_frontend` |
| `logic` | 1 | none | none |
| `flow` | 1 | none | none |
| `gate` | 4 | `delay_line` | `starve_dac`, `gate_former`, `spad_frontend` |
| `cal` | 3 | `delay_line`, `phase_detector` | `starve_dac` |
| `detector` | 4 | `phase_detector` | `starve_dac` |
| `dac_sweep` | 4 | none | `starve_dac` |
| `model` | 4 | `delay_line` | `starve_dac` |
| `line_noise` | 1 | `delay_line` | `starve_dac` |

## Every value

| Row | Corner or point | Value | Unit | Source | Run |
|---|---|---|---|---|---|
| range_fast_end | tt iref_scale=0.9 | 1.69 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| range_fast_end | tt iref_scale=1.0 | 1.648 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| range_fast_end | tt iref_scale=1.1 | 1.615 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| range_fast_end | ss_hot iref_scale=0.9 | 2.433 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| range_fast_end | ss_hot iref_scale=1.0 | 2.398 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| range_fast_end | ss_hot iref_scale=1.1 | 2.372 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| range_fast_end | ss_cold iref_scale=0.9 | 2.413 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| range_fast_end | ss_cold iref_scale=1.0 | 2.37 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| range_fast_end | ss_cold iref_scale=1.1 | 2.337 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| range_fast_end | ff_cold iref_scale=0.9 | 1.309 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| range_fast_end | ff_cold iref_scale=1.0 | 1.265 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| range_fast_end | ff_cold iref_scale=1.1 | 1.228 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| range_slow_end | tt iref_scale=0.9 | 5.454 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| range_slow_end | tt iref_scale=1.0 | 5.095 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| range_slow_end | tt iref_scale=1.1 | 4.793 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| range_slow_end | ss_hot iref_scale=0.9 | 6.013 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| range_slow_end | ss_hot iref_scale=1.0 | 5.641 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| range_slow_end | ss_hot iref_scale=1.1 | 5.332 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| range_slow_end | ss_cold iref_scale=0.9 | 6.617 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| range_slow_end | ss_cold iref_scale=1.0 | 6.171 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| range_slow_end | ss_cold iref_scale=1.1 | 5.79 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| range_slow_end | ff_cold iref_scale=0.9 | 5.687 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| range_slow_end | ff_cold iref_scale=1.0 | 5.271 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| range_slow_end | ff_cold iref_scale=1.1 | 4.918 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| slowest_line | tt iref_scale=0.9 | 5.454 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| slowest_line | tt iref_scale=1.0 | 5.095 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| slowest_line | tt iref_scale=1.1 | 4.793 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| slowest_line | ss_hot iref_scale=0.9 | 6.013 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| slowest_line | ss_hot iref_scale=1.0 | 5.641 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| slowest_line | ss_hot iref_scale=1.1 | 5.332 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| slowest_line | ss_cold iref_scale=0.9 | 6.617 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| slowest_line | ss_cold iref_scale=1.0 | 6.171 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| slowest_line | ss_cold iref_scale=1.1 | 5.79 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| slowest_line | ff_cold iref_scale=0.9 | 5.687 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| slowest_line | ff_cold iref_scale=1.0 | 5.271 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| slowest_line | ff_cold iref_scale=1.1 | 4.918 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl | tt sample 1 | 0.1334 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl | tt sample 2 | 0.1019 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl | tt sample 3 | 0.1481 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl | tt sample 4 | 0.1505 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl | tt sample 5 | 0.1365 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl | tt sample 6 | 0.1482 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl | tt sample 7 | 0.1419 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl | tt sample 8 | 0.132 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl | tt sample 9 | 0.1543 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl | tt sample 10 | 0.1243 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl | tt sample 11 | 0.1135 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl | tt sample 12 | 0.0893 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl | tt sample 13 | 0.1664 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl | tt sample 14 | 0.0931 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl | tt sample 15 | 0.1552 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl | tt sample 16 | 0.1219 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl | tt sample 17 | 0.1004 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl | tt sample 18 | 0.1307 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl | tt sample 19 | 0.1453 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl | tt sample 20 | 0.118 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl_stretch | tt sample 1 | 0.1334 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl_stretch | tt sample 2 | 0.1019 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl_stretch | tt sample 3 | 0.1481 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl_stretch | tt sample 4 | 0.1505 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl_stretch | tt sample 5 | 0.1365 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl_stretch | tt sample 6 | 0.1482 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl_stretch | tt sample 7 | 0.1419 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl_stretch | tt sample 8 | 0.132 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl_stretch | tt sample 9 | 0.1543 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl_stretch | tt sample 10 | 0.1243 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl_stretch | tt sample 11 | 0.1135 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl_stretch | tt sample 12 | 0.0893 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl_stretch | tt sample 13 | 0.1664 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl_stretch | tt sample 14 | 0.0931 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl_stretch | tt sample 15 | 0.1552 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl_stretch | tt sample 16 | 0.1219 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl_stretch | tt sample 17 | 0.1004 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl_stretch | tt sample 18 | 0.1307 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl_stretch | tt sample 19 | 0.1453 | step | extracted and schematic | `build/signoff/ullage_gate` |
| tap_dnl_stretch | tt sample 20 | 0.118 | step | extracted and schematic | `build/signoff/ullage_gate` |
| span_error | tt | 15.3 | ps | extracted and schematic | `build/signoff/ullage_gate` |
| span_error | ss_hot | -16.5 | ps | extracted and schematic | `build/signoff/ullage_gate` |
| span_error | ss_cold | -13.4 | ps | extracted and schematic | `build/signoff/ullage_gate` |
| span_error | ff_cold | 35.2 | ps | extracted and schematic | `build/signoff/ullage_gate` |
| cal_cycles | tt | 43.98 | cycles | extracted and schematic | `build/signoff/ullage_gate` |
| cal_cycles | ss_hot | 43.98 | cycles | extracted and schematic | `build/signoff/ullage_gate` |
| cal_cycles | ss_cold | 43.98 | cycles | extracted and schematic | `build/signoff/ullage_gate` |
| cal_cycles | ff_cold | 43.98 | cycles | extracted and schematic | `build/signoff/ullage_gate` |
| function_typ | tt | 1 |  | extracted and schematic | `build/signoff/ullage_gate` |
| function | tt | 1 |  | extracted and schematic | `build/signoff/ullage_gate` |
| function | ss_hot | 1 |  | extracted and schematic | `build/signoff/ullage_gate` |
| function | ss_cold | 1 |  | extracted and schematic | `build/signoff/ullage_gate` |
| function | ff_cold | 1 |  | extracted and schematic | `build/signoff/ullage_gate` |
| core_power | tt | 967.2 | uW | extracted and schematic | `build/signoff/ullage_gate` |
| gate_width | tt | 0.5989 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| gate_width | ss_hot | 0.6045 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| gate_width | ss_cold | 0.5865 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| gate_width | ff_cold | 0.5881 | ns | extracted and schematic | `build/signoff/ullage_gate` |
| photon_outside | tt | 0 |  | schematic | `build/signoff/ullage_gate` |
| photon_outside | ss_hot | 0 |  | schematic | `build/signoff/ullage_gate` |
| photon_outside | ss_cold | 0 |  | schematic | `build/signoff/ullage_gate` |
| photon_outside | ff_cold | 0 |  | schematic | `build/signoff/ullage_gate` |
| photon_inside | tt | 0 |  | schematic | `build/signoff/ullage_gate` |
| photon_inside | ss_hot | 0 |  | schematic | `build/signoff/ullage_gate` |
| photon_inside | ss_cold | 0 |  | schematic | `build/signoff/ullage_gate` |
| photon_inside | ff_cold | 0 |  | schematic | `build/signoff/ullage_gate` |
| cal_code_error | tt iref_scale=0.9 | 0.5 | LSB | extracted and schematic | `build/signoff/ullage_gate` |
| cal_code_error | tt iref_scale=1.0 | 0.5 | LSB | extracted and schematic | `build/signoff/ullage_gate` |
| cal_code_error | tt iref_scale=1.1 | 0.5 | LSB | extracted and schematic | `build/signoff/ullage_gate` |
| model_tap_delay | tt | 0.392 | % | model | `build/signoff/ullage_gate` |
| model_tap_delay | ss_hot | 0.79 | % | model | `build/signoff/ullage_gate` |
| model_tap_delay | ss_cold | 1.352 | % | model | `build/signoff/ullage_gate` |
| model_tap_delay | ff_cold | 1.475 | % | model | `build/signoff/ullage_gate` |
| logic_bench | tt | 0 |  | logic | `build/signoff/ullage_gate` |
| logic_reset | tt | 0 |  | logic | `build/signoff/ullage_gate` |
| flow_setup_slack | tt | 0.1954 | ns | logic | `build/signoff/ullage_gate` |
| flow_hold_slack | tt | 0.0642 | ns | logic | `build/signoff/ullage_gate` |
| flow_violations | tt | 0 |  | logic | `build/signoff/ullage_gate` |
| tap32_jitter | tt | 2.059 | ps | extracted and schematic | `build/signoff/ullage_gate` |
| span_error_operation | tt | 15.7 | ps | extracted and schematic | `build/signoff/ullage_gate` |
| span_error_operation | ss_hot | -16.5 | ps | extracted and schematic | `build/signoff/ullage_gate` |
| span_error_operation | ss_cold | -14.6 | ps | extracted and schematic | `build/signoff/ullage_gate` |
| span_error_operation | ff_cold | 35.4 | ps | extracted and schematic | `build/signoff/ullage_gate` |
| span_periods | tt | 6 |  | extracted and schematic | `build/signoff/ullage_gate` |
| span_periods | ss_hot | 6 |  | extracted and schematic | `build/signoff/ullage_gate` |
| span_periods | ss_cold | 6 |  | extracted and schematic | `build/signoff/ullage_gate` |
| span_periods | ff_cold | 6 |  | extracted and schematic | `build/signoff/ullage_gate` |
| operation_cycles | tt | 60.44 | cycles | extracted and schematic | `build/signoff/ullage_gate` |
| operation_cycles | ss_hot | 60.44 | cycles | extracted and schematic | `build/signoff/ullage_gate` |
| operation_cycles | ss_cold | 60.44 | cycles | extracted and schematic | `build/signoff/ullage_gate` |
| operation_cycles | ff_cold | 60.44 | cycles | extracted and schematic | `build/signoff/ullage_gate` |
| span_error_held | ff_cold held_code=13 held_fine=1 | -9.6 | ps | extracted and schematic | `build/signoff/held` |
| held_periods | ff_cold held_code=13 held_fine=1 | 4 |  | extracted and schematic | `build/signoff/held` |
| detector_offset | tt | -0.948 | ps | extracted and schematic | `build/signoff/ullage_gate` |
| detector_offset | ss_hot | -1.183 | ps | extracted and schematic | `build/signoff/ullage_gate` |
| detector_offset | ss_cold | -1.307 | ps | extracted and schematic | `build/signoff/ullage_gate` |
| detector_offset | ff_cold | -0.33 | ps | extracted and schematic | `build/signoff/ullage_gate` |
| cal_half_step | tt iref_scale=0.9 | 0.5 | LSB | extracted and schematic | `build/signoff/ullage_gate` |
| cal_half_step | tt iref_scale=1.0 | 0.5 | LSB | extracted and schematic | `build/signoff/ullage_gate` |
| cal_half_step | tt iref_scale=1.1 | 0.5 | LSB | extracted and schematic | `build/signoff/ullage_gate` |
| cal_currents_monotonic | tt iref_scale=0.9 | 1 |  | extracted and schematic | `build/signoff/ullage_gate` |
| cal_currents_monotonic | tt iref_scale=1.0 | 1 |  | extracted and schematic | `build/signoff/ullage_gate` |
| cal_currents_monotonic | tt iref_scale=1.1 | 1 |  | extracted and schematic | `build/signoff/ullage_gate` |
| dac_monotonic | tt | 1 |  | schematic | `build/signoff/ullage_gate` |
| dac_monotonic | ss_hot | 1 |  | schematic | `build/signoff/ullage_gate` |
| dac_monotonic | ss_cold | 1 |  | schematic | `build/signoff/ullage_gate` |
| dac_monotonic | ff_cold | 1 |  | schematic | `build/signoff/ullage_gate` |
| dac_monotonic_typ | tt | 1 |  | schematic | `build/signoff/ullage_gate` |
| model_tap_delay_typ | tt | 0.392 | % | model | `build/signoff/ullage_gate` |
| model_fit_drift | tt | 0.001 | % | model | `build/signoff/ullage_gate` |
| model_fit_drift | ss_hot | 0 | % | model | `build/signoff/ullage_gate` |
| model_fit_drift | ss_cold | 0 | % | model | `build/signoff/ullage_gate` |
| model_fit_drift | ff_cold | 0 | % | model | `build/signoff/ullage_gate` |
| span_error_held_tt | tt held_code=16 held_fine=0 | -18.54 | ps |  | `build/signoff/held` |
| span_error_held_ss_hot | ss_hot held_code=31 held_fine=0 | -2.47 | ps |  | `build/signoff/held` |
| span_error_held_ss_cold | ss_cold held_code=34 held_fine=0 | -22.74 | ps |  | `build/signoff/held` |
