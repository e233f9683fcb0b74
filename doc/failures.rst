Design failures
===============

Each entry gives the symptom, its cause and the fix. Entries are grouped by block, in the order met.

SPAD front end
--------------

Recharge never pulled the anode down
   A NOR3 latch with weak series PMOS, an overloaded pulse chain and pulses too short to swing their
   loads. The disarm gate became a ratioed latch (strong NMOS set, strong PMOS clear) driven by
   active-low NAND pulses.

Level shifter slow side took about 600 ps at tt
   The one-shot and the latch loads sat on the shifter node. The node was buffered by its own
   inverter and the shifter widened (NMOS 10u, PMOS 1u). This was still too slow at the slow
   corners (see below).

Recharge ran 216 to 276 ps past the opening
   The one-shot delay was three inverters, about 300 ps. A single unloaded inverter then gave
   triangular pulses, a half-released disarm gate and a false count. One inverter with a 4 fF wire
   load gives 131 ps at tt.

Every photon after the recharge was missed
   The pass gate was biased from two diodes to ground (1.59 V), so the read node followed the anode
   only to about 0.65 V. The bias became one HV diode above vdd (about 2.04 V at tt) with a small
   sink on the read node.

Listen latch reset before the SPAD-node closing
   Its hold used the slow side of the closing level shifter, about 200 ps early. It is held by the
   inverse of the disarm gate instead.

Photons at close minus 250 ps were lost
   A reset one gate ahead of the disarm gate lands about 90 ps before the closing, while the read
   takes about 100 ps. The reset moved to one gate after the disarm gate, and the read inverters and
   the count stack were made faster.

Photon bench passed on a gate too narrow to judge
   Photons were classed against one edge only, so on a 0.3 ns gate no position lay 200 ps inside
   both edges and the bench printed no misses. A photon now counts as inside only when it is 200 ps
   inside both edges, and the run fails when no position qualifies.

Front end failed at ss_cold and ss_hot
   The level shifters' NMOS are driven at 1.08 V against an HV threshold near 0.75 V. The closing
   shifter's slow side did not recover within the 600 ps gate, so the closing pulse never fired and
   the disarm PMOS fought the recharge NMOS. Each edge now reaches its shifter as a short LV pulse,
   once a period, through an LV input NMOS under an HV cascode biased from the pass-gate bias.

Static cross reset of the shifters too slow
   A reset PMOS gated by the other shifter's output fought the firing, and the output node took
   about 400 ps to recover at ss_hot. It was replaced by the LV edge pulses.

Disarm PMOS left half on
   With weak cross-coupled PMOS the shifter's level output was too slow for the disarm holders, and
   the disarm gate stuck near 1.15 V during the gate. A small separate shifter of ``gate`` drives
   the holders.

Recharge ended 225 to 280 ps after the opening
   A 4u NAND pull-up made the end of the one-shot slow. The NAND is 10u/10u.

Disarm release failed at ss_hot
   The pulse lifted the disarm gate only about 1.4 V against the Miller charge of the falling anode.
   The latch inverter is skewed (NMOS 3u, PMOS 1u) and the release PMOS is 16u.

Count set every period after the skew
   The slower ``disarm_keep`` left the count window open into the disarm ramp, giving 14 false
   counts at tt and ff_cold. A high-threshold inverter of the disarm gate ends the window.

Closing photons missed at the slow corners
   Two LV gates of read delay at 1.08 V missed photons at close minus 200 ps. The count latch is set
   straight from the read node.

Cascoded LV drains floated to 1.6 V
   Leakage charged the off drains, and a sink gate tied to a ``vdd`` that was not a port of the edge
   subcircuit floated. Weak sinks hold the drains and ``vdd`` is a port.

Wrong start state at ff_cold with vddh 2.97 V
   The operating point chose the armed state, because a 1u holder lost to a 4u keeper. Holder and
   keeper are both 2u.

Disarm gate sagged at ss_hot
   The stronger holder fought the keeper before the HV closing edge, the anode crept to 0.1 V and
   the disarm ramp read 150 ps. The holder's level rises slowly through a weak PMOS.

Closing pulse 500 ps late
   A 6-stage edge delay with 0.5u channels was longer than the gate. It has 4 stages with 0.2u
   channels.

Bench SPAD model stalled the whole-circuit run
   The switch with hysteresis and its current-controlled control loop stopped the top run at the
   first gates with "timestep too small". The model holds its avalanche state on a capacitor with
   smooth set and reset terms.

Delay line and starve DAC
-------------------------

Stage too slow at the slow corners
   The first sizing (0.4/0.8u switches, small starve devices, a 0.3/0.6u tap buffer and 2 fF of
   wire) took about 130 ps a stage at ss_hot at full current, so code 127 could not reach 2.6 ns.
   The switches limited the stage at 1.08 V. The starve devices and switches were enlarged, and the
   tap buffer (0.2/0.4u) and the wire (0.5 fF) reduced, for a floor near 55 ps a stage at ss.

No base current met both code-0 rows with margin
   With a 12u PMOS starve device ss_cold was 1.65 times slower than ff_cold at equal current, so
   no base current met 3.8 ns at ff_cold (iref 1.1) and 8 ns at ss_cold (iref 0.9) with 5 percent
   margin. An 8u PMOS starve device brought the ratio to 1.53.

Operating point failed at ss_cold
   The DC solution failed with gmin and source stepping. The benches give ``.nodeset`` values for
   the DAC's input, mirror gate, ``vbn`` and ``vbp``.

Slow tail after a major-carry code step
   With series switches a branch that was switched off kept drawing subthreshold current from
   ``vbp`` through its cascode, so code 63 to 64 left 4.4 LSB after 6.4 ns. Each branch now steers
   its current either to ``vbp`` or to ``vdd``.

Steering alone still missed the settling budget
   The bit-6 cascode drain moved about 0.19 V between the dump level and ``vbp``, and the ``vbn``
   time constant was about 2 ns, leaving 0.52 LSB at 6.4 ns. The cascodes run at four times the
   mirror's current density and the NMOS output side at twice the summed current, leaving 0.09 LSB.

Unstarved part of the stage above the fast-end budget
   The step at the calibrated code was 90 to 115 ps at ff_cold, because the current ratio of the
   DAC had to be near 7.9. One stage in a 10-stage chain with matched diodes (schematic, probe runs
   at the four corners) fits a + b/I with ``a`` of 52 ps at ss_cold and 24 ps at ff_cold. With the
   starve devices fully on the stage still takes 57 ps at ss_cold, and a plain inverter chain with
   the same load 49 ps (45 ps with the smallest tap buffer), against 77 ps a stage at the fast end
   (2.6 ns less 5 percent). Three stages were tried: starve devices of 20/0.5u and 8/0.5u (ratio
   7.1, and 100 fF a stage on each bias line, which the DAC cannot settle), wider switches and a
   smaller tap buffer (floor unchanged within 5 ps), and a starved inverter followed by a static
   inverter (``a`` of 80 ps at tt, and 1.78 times more starved delay at ss_cold than at ff_cold).
   The unstarved part is the intrinsic gate delay of the process at ss_cold, so the ratio stays
   near 7 for any stage of this kind. The search instead settles a half-LSB bit as an eighth
   decision, and a quarter-LSB branch on ``done`` centres the result to a quarter step.

Bias left 0.19 LSB short after a code step at ff_cold
   A step from code 8 to 4 at ff_cold with ``iref`` 1.1 left the span 21 ps short 2.5 periods later
   (a probe with the line, the DAC and the replica stages on the bias, schematic), because the PMOS
   diode carried 0.22 uA units. The units were doubled to 0.44 uA (45-unit input diode) and the PMOS
   diode with them, which leaves 0.022 LSB after 2.5 periods. With the code moved 1.5 periods ahead
   of the launch (see the phase detector) the same step leaves 0.13 LSB, about 17 ps.

Drawn line's first cut ran at 6.4 fF a stage output
   A single-row stage spread its output over one stage pitch (16 um), which is 6.4 fF of wire
   against 0.5 fF estimated. A two-row stage (PMOS over NMOS, 5.2 um pitch) brings the output to
   1.93 fF, ``source_p`` to 0.99 fF and ``source_n`` to 0.91 fF.

Slow end at 3.71 ns at ff_cold on the extracted line
   The drawn diffusions share columns and are smaller than the areas that the models assume from
   ``w`` and ``ng``, so the extracted line runs faster than the schematic one. ``dac_range`` at
   ff_cold with ``iref`` 1.1 gave 3.71 ns at code 0 against 3.8 ns. The base current went from 37
   to 33 units: 4.01 ns there, 7.54 ns at code 0 and 2.27 ns at code 127 at ss_cold with ``iref``
   0.9.

Off branches stopped at their drains
   Turning off both steering devices of every off branch when ``done`` rose cut the DAC's current in
   operation, but ``top`` then read span errors of +335 to +904 ps over the corners, 17 ns after
   ``done``: the off mirrors left saturation and pulled charge from the shared gate line, and the on
   branches stayed short until it recovered. The branches were then stopped at their mirror gates,
   which left the span at ss_hot 46 ps short and the DAC drawing about 100 uA more than its static
   value in the power window: each off cascode pushed its channel charge into the cascode line, which
   reaches the gate line through the bias resistor. Off branches now leave both lines through pass
   devices and are grounded two gate delays later; in a probe of the DAC alone at ss_hot (code 31,
   fine bit set, 0.6 pF on ``vbp``) the gate line then dips 0.14 mV and ``vbp`` is within 0.23 mV of
   its final value 17.6 ns after ``done``, against a centring step of 1.22 mV.

Span long for 35 ns after done at ff_cold
   The pass devices that cut the off branches when ``done`` rises leave their channel charge on the
   shared gate and cascode lines, which fell 2.5 and 3.3 mV at ff_cold with code 13 and recovered
   through the input loop in about 35 ns. ``top`` read the span once, 17.6 ns after ``done``, and
   passed. Read in every period from the first after ``done`` at a relative tolerance of 1e-4, the
   span error was +55.8, +76.8, +71.0, +57.2, +47.7 and +41.5 ps (``top`` at ff_cold, searched to
   13, 0, scratch run). The logic then held the line cleared for 16 periods after ``done`` and
   raised ``op`` after them; the worst period read +35.4 ps at ff_cold, -18.3 ps at ss_hot, -14.1 ps
   at ss_cold and +15.6 ps at tt (scratch runs of ``top``). That wait gave way to the sequence of
   the next entry. The off branches are still cut at ``done``, since they would draw about 240 uW in
   operation.

Span short in the first periods after op
   With the line cleared until ``op``, its stages started to switch all at once, and the charge that
   the switching couples through the starve devices' gates moved ``vbp`` down and ``vbn`` up by 2 to
   3 mV at ff_cold, which the DAC's output diodes restore in about three periods. The first period
   after ``op`` came about 56 ps shorter than the settled one at ff_cold. ``top`` read every period,
   but only at its searched result, 13, 0, which settles at +35 ps. The search's last decision there
   launched 13, 1 and found tap 32 only 2.9 ps ahead of ``rclk``, so 13, 1 is the other result of
   the same search. The whole circuit held at 13, 1 (``held``, ``done`` stepped and ``op`` 16 periods
   later) read -64.9, -24.6, -11.1, -9.8 and -9.6 ps in the first periods after ``op`` (scratch run
   at ff_cold). Decoupling the bias lines was not taken, since a capacitor shrinks the kick only by
   the ratio of the capacitances and slows the DAC's settling after each code step of the search by
   the same ratio. Raising ``op`` with ``done`` let both kicks pass while the line ran, and the gate
   came in use 16 periods later, but the line then ran for 16 more periods in ``top`` and ``held``,
   and the clean-clone CI took 154.7 CPU minutes against 150. The line now stays cleared for 12
   periods after ``done`` and carries the reference for four before the gate is in use, from the 17th
   rising edge after ``done``. Held at the other results, the worst period in use read -9.6, -18.5,
   -2.5 and -22.7 ps at ff_cold, tt, ss_hot and ss_cold (``make held``).

Bias slow to recover when done falls
   With the off branches stopped at their gates, a fall of ``done`` (a new calibration after a reset)
   reconnects grounded mirror and cascode gates to the shared lines, which charge them: in a scratch run
   of a similar cut at tt the stage current dipped to about 22 percent 20 ns later and was still 0.6
   percent low after 180 ns. The first calibration after power-up starts with ``done`` low and is not
   affected. Open: the logic must wait about 100 reference cycles before a recalibration decides.

Phase detector
--------------

Offset search stuck at its range end
   The flip lay outside a fixed search range of plus and minus 300 ps and the bench printed +76 ps.
   The range is centred on the measured replica delay, and a search that never flips prints 9999.

Slow decisions read as late
   At ss_cold the decision was read at 5.1 ns before it settled. It is read at 6.3 ns, after the
   clock falls, from the output latch.

Bench tap 32 edge too fast
   A source-driven inverter gave tap 32 a 35 ps rise against 103 ps on the replica clock, a 27 ps
   error. The bench drives tap 32 through a line stage and a tap buffer.

Data path far too slow
   The sampling delay copy plus an unmatched split left the data about 105 ps late. Copies of the
   split gates now sit in the clock path.

Skewed sense gates failed at ss_cold
   High-threshold inverters centred tt but gave -117 ps at ss_cold, because the clock-side copies
   switch the opposite edge. Balanced gates are used.

Sampling delay tracked the corners poorly
   The amplifier's sampling delay grows about 1.3 times from tt to ss_cold, its copy with the split
   gates about 1.6 times. Halving the output and split loads and weakening the last clock gate
   brought the spread over the corners to 14 ps.

Detector power over budget with the clock gated
   The data path ran from tap 32 in operation and drew 24 uA. An ``en`` NAND stops it.

Odd steps 0.13 step long after trimming
   With starve devices of 8u (PMOS) and 4u (NMOS) the rising stage output was slower than the
   falling one, so calibrated steps alternated by plus and minus 0.13 step at tt (``line_dnl``,
   schematic, nominal devices) and 12 of 20 mismatch samples exceeded 0.3 step (worst 0.43). The
   PMOS was widened to 8.6u and the NMOS narrowed to 3.7u, which moves the range ends by under 2
   percent and leaves under 0.02 step of alternation (0.07 at the last step). The worst of 20 samples is then
   0.293 step, a thin margin; ``dac_range`` was run again at all corners and all three rows stay met.

Tap DNL under mismatch: where the spread comes from
   The extracted line gave 0.401 step worst of 20 samples at tt (6 of 20 over 0.3, CI run of 8b88b34;
   0.399 in that of f89bdb1, whose bench tap load draws one sample for both receivers). Eight samples of
   the schematic line at tt (``line_dnl``, mismatch switched off in one group of devices at a time
   with the kit's ``mm_ok`` instance flag, scratch runs outside CI) give an rms DNL of 0.126 step
   with every device drawn, 0.102 with the starve DAC's devices fixed, 0.101 with the tap buffers
   fixed, 0.118 with the stage starve devices fixed and 0.128 with the stage switches fixed. With the
   DAC fixed the mean odd step minus the mean even step falls from up to 0.29 step to under 0.04: the
   DAC's ``copy_p`` (4/0.13 um) and ``diode_n`` (2/0.26 um) set the ratio of the falling to the rising
   starve current for all 33 stages at once, so their mismatch makes every other step long. The
   tap buffers (0.4/0.2 um) add a spread of their own from tap to tap.
   Third attempt: ``copy_p`` at 8/0.26 um and ``diode_n`` at 4/0.52 um, four times the area at the
   same width-to-length ratio. The longer devices no longer copy the stage devices' short-channel
   currents: the calibrated code went from 14 to 32 at tt and the nominal odd-minus-even step to
   -0.96 (tt), -0.35 (ss_cold), -0.30 (ss_hot) and -1.20 step (ff_cold) (``gate`` bench, schematic).
   Not kept. A tap buffer of twice the width moved the odd-minus-even step to -0.30 (mean of four
   samples at tt) and was not kept either. The cure is a longer device for the whole starve family (DAC diodes,
   copy and the 33 stage starve devices at one length each), which redraws the stage and loads each
   bias line about four times, against the DAC's settling after a code step. Open.

Replica stage left at the old sizes
   The detector's replica of the lead-in stage is a copy of the line's stage, and the resize above
   changed only the line, so the replica ran ahead of tap 0 by part of a stage. The replica took the
   new sizes, and a pytest case now compares the replica's stage and buffer with the line's, device
   for device.

Decisions read before the amplifier had decided at ss_cold
   With four periods a decision the code first moved half a period after the sample. At ss_cold the
   amplifier decides up to 1.4 ns after the reference edge, so ``early`` was often read low, bits
   were kept and the search ended at code 46 with the span 198 ps short (``top`` at ss_cold,
   schematic). The code now moves 1.5 periods after the sample, as the five-period slot did, and
   the detector bench reads ``early`` at that point, with ``en`` falling where the logic drops it.

Decision offset under mismatch
   With the receivers on the replica and on tap 32 the nominal offset is 2 to 4 ps at tt, but 10
   mismatch samples at tt spread with a sigma near 6.5 ps (5 of 10 outside 8 ps). Runs with
   mismatch on one group at a time put most of it on the two 0.4 um enable gates at the head of
   the clock and data paths (5 ps rms each), whose thresholds turn into time on the slow tap
   edges (183 ps and 224 ps rise times). Wider enable gates and drivers within the load that the
   replica tap may carry brought the sigma only to about 6.5 ps and broke the slow corners, so they
   were not kept. A first stage that sees a faster edge is needed. Open.

Undecided amplifier near the flip at the slow corners
   Near the flip both amplifier outputs stay near 0.57 V for up to 1 ns, because the copy amplifier
   places the data crossing inside the evaluation and the winning side then loses its path to
   ground. At ss_cold an undecided cycle reads as late, so the bench finds the flip with tap 32
   14 ps ahead of the replica clock (offset -13.9 ps against 8 ps). Open.

Extracted detector too slow to decide
   The first drawn detector has its sense block in one 180 um row: 25.6 fF on the amplifier clock and
   13.5 fF and 16.7 fF on its two inputs. On the extraction the clock-to-early time is 1.37 ns at tt
   and 2.29 ns at ss_cold, and the offset search never flips. The sense block was redrawn in four
   blocks with the amplifier mirrored (see the layout failures): 11.7 fF on the clock, 4.43 fF on
   each input, clock to early 1.21 ns at tt and 1.99 ns at ss_cold.

Drawn detector's copy outputs heavier than the amplifier's
   After the sense block was redrawn the copy amplifier's outputs carry 14.9 fF against 9.9 fF on
   the amplifier's, so the copy's sampling delay runs long and the offset of the extracted detector
   is -20.0 ps at tt, -70.5 ps at ss_hot and -97.3 ps at ss_cold. A probe that padded the amplifier's
   outputs by about 2.5 fF each moved tt to -5.5 ps but ss_cold only to -83.5 ps, and unbalanced the
   two inputs by 0.36 fF, so it was not kept. At the slow corners the undecided amplifier dominates.
   The detector was changed (next entry).

Copied sampling delay replaced by a ramp comparison
   The data path carried a copy of the amplifier's sampling delay, which did not track the amplifier
   near the flip at the slow corners. The amplifier now compares the two edges as ramps: ``rclk`` and
   ``tap32`` pass identical gates onto its two inputs and its clock comes from the ``rclk`` side, so
   its sampling instant drops out. On the schematic detector the offset is +1.0, +1.5, +0.7 and +1.2
   ps at tt, ss_hot, ss_cold and ff_cold (detector bench).

Tap 32 heavier than the replica clock
   With tap 32 on the 4 fF route estimate of the other taps and the replica tap on 2.9 fF, the ramp
   detector read -4.1, -8.8, -10.8 and -1.4 ps: the slower tap-32 edge crosses the enable gate's
   threshold, which lies above half the supply, later than its half-supply crossing. Tap 32's route
   to the detector is now drawn like the replica's tap wire, 2.9 fF, in the bench and in the top.

Ramp detector offset under mismatch
   Ten samples at tt spread the schematic offset with a sigma of 9.4 ps, and 15.9 ps at ss_cold.
   Wider ramp inverters made it 15.6 ps at tt, since their faster ramps ended before the amplifier
   decided. A larger input pair (3/0.26 um) left 9.3 ps at tt. Slower ramps (0.15 um inverters, with
   and without 3 fF on each ramp) gave 9.5 and 10.7 ps. The tap-side enable devices at 0.26 um length
   gave 7.5 ps and are kept. At ss_cold a tail of 6 um, with and without the larger input pair and a
   doubled cross-coupled pair, gave 18.0, 14.7 and 14.6 ps. Most of the spread comes ahead of the
   amplifier, where device thresholds meet the slow tap edges. Open: an offset trim that feeds one
   edge to both inputs before the search is the next step.

Replica set and reset on one edge
   The first cut of the replica head in the line took ``en`` on the reset gate where the line takes
   ``op``, so its reset, asserted since ``en`` rose, was released by the edge that set the latch, and
   the latch output lost the regenerative help that the line's has at its launch. A review of the plan
   found it before a run. The replica now takes ``en`` where the line takes ``arm`` and ``clear`` where
   it takes ``disarm``, with ``op`` grounded, so it sets at R1 in the state of the line's latch at R0
   and is reset at R3.

Whole circuit without an operating point
   With the replica head in the line, ``top`` stopped at tt on "Transient op failed, timestep too
   small" after gmin and source stepping had failed, although ss_cold ran. A hint on the line's and
   the replica's launch latches alone did not help. ``.nodeset`` on both latch outputs, each at its
   reset state, brings the operating point in a few seconds, and the calibration bench gives the same
   hint for the replica.

Replica clock 17 ps fast at ss_cold
   With the head nets of the replica within 1 ps of the line's up to the stage output (a probe launch
   at ss_cold on the extracted line), ``rclk`` still came 17 ps ahead of tap 0, and ``top`` read a
   replica error of -24.4 ps. The detector's receiver copies on ``rclk`` and ``tap32`` were extracted
   devices, which the kit's models take with ``pre_layout=0`` and about a third less gate overlap,
   while tap 0's receivers in the schematic gate former take ``pre_layout=1``. The same probe with the
   schematic detector gave +1.2 ps. The receiver pairs of ``rclk`` and ``tap32`` moved to the gate
   former, so that every tap-like net carries receivers of one model.

Layout
------

Tie strips open at the row ends
   NW.e and pSD.c1 errors at both ends of each row, because every block drew its strips to its own
   edge and nothing enclosed them at the ends. The strips and the NWell strip are drawn once in the
   top cell, inset from the ends.

NWell spacing at block joints
   NW.b errors once the block margin was cut to 0.45 um, with the PMOS wells of neighbouring blocks
   0.29 um apart. The margin is 0.65 um.

Metal1 stubs under the minimum area
   A column whose track crossed its own contacts left a 0.21 by 0.26 um stub (M1.d). Every column is
   at least 0.44 um long.

Narrow fingers off the grid
   A finger under 0.3 um that is an odd multiple of 5 nm put its half width off the 5 nm grid (Activ,
   Cont and Metal1 errors). The finger centre is snapped to the grid.

Stale schematic copy in LVS
   LVS reported two extra NMOS and two extra PMOS in the detector, because the copy without wire
   estimates predated a schematic edit. The layout script rewrites the copies on every run.

Wells and implants short of the cell side
   NW.c and pSD.c at the right end of the line, because the two-row stage's well and implant stopped
   at the cell side while its last PMOS diffusion sits 105 nm inside it. Both are drawn past the side.

Output and tap contacts uncovered
   Cnt.h and M1.c errors, since the Metal1 join across the channel used the contact's low edge. LVS
   had passed, so only DRC showed it.

Detector sense block in one long row
   Long Metal2 tracks over one 180 um row put 25.6 fF on the amplifier clock, 48 fF on the copy
   output and 13.5 and 16.7 fF on the two amplifier inputs. The block is split into a clock driver,
   the amplifier drawn mirrored about its cross-coupled pair, the copy amplifier and a data driver,
   joined over Metal4: 11.7 fF on the clock and 4.43 fF on each input. A Metal4 run placed beyond the
   vdd rail gave an M4.b error and 167 fF of coupling while LVS passed, so channel heights stop
   110 nm inside the rails.

Replica tap wire dropped by the extraction
   With ``rclk`` and ``tap32`` on equal drawn wire the ramp detector read -9.7 ps at tt. The
   replica's tap route is a ``cparasitic`` line, which the extraction leaves out, while the bench
   and the top kept 2.9 fF on ``tap32``. The first fix drew the Metal4 run of ``rclk`` long enough
   to stand for that route (6.81 fF in all); see the next entry for what it did to the span.

Replica clock heavier than tap 0
   With the drawn ramp detector the offset was within 2.5 ps at every corner, but ``top`` gave a
   span error of +48.0 ps at tt and +69.0 ps at ff_cold (+5.9 and +15.3 ps at ss_hot and ss_cold).
   The replica clock carried 6.81 fF of wiring and the enable gate's input, tap 0 only 4.41 fF
   (0.41 fF in the line and its 4 fF route), and the 0.4/0.2 um tap buffer moves its edge by about
   12 ps a femtofarad at tt. Every tap now carries a copy of the enable gate's tap-side pair in the
   gate former and in the benches' tap load, the replica's drawn clock wire is 4.41 fF, and tap 32's
   route outside the detector (0.96 fF) brings it to the same total with the detector's 3.04 fF.
   With the schematic detector in the whole circuit the replica clock ran 76.6 ps late on the last
   launch (``top`` at tt, a scratch run), since the schematic's wire estimates do not match the
   drawn lead-in of the line; ``top`` therefore always simulates the drawn detector.

Replica lead-in faster than the line's
   With the loads balanced, ``top`` measures the replica clock on the last launch of the search 20.0
   ps ahead of tap 0 at tt and 39.2 ps ahead at ss_cold, each from its own reference edge, and the
   span error is +2.1 ps at tt and -46.3 ps at ss_cold. The drawn replica's lead-in nets differ from
   the line's: the clock gate output 4.07 against 3.19 fF, the gated clock 7.47 against 9.12 fF, the
   set input 4.94 against 5.74 fF and the latch output 3.86 against 4.09 fF. Open: the replica's
   lead-in is to be trimmed to the line's extracted loads, net for net.

Tap load first in the row broke NW.d
   With a mirrored PMOS first in the sense block its well came 0.29 um from the end dummy's NMOS
   active (rule 0.31 um). The tap load starts with an NMOS.

Receiver outputs coupled to the tap
   ``rclk`` came to 4.87 fF with 0.75 fF to one receiver output, because the output tracks ran over
   the tap's gate columns. The tap tracks moved above their gate contacts, with the outputs below.

Enable outputs unbalanced by the latch gates
   ``ck1_n`` crossed the NOR3 with its internal node on track 3, ``dt1_n`` the NOR2 and inverter with
   nothing there, 0.21 fF apart. A trim on ``dt1_n`` beside ``tap32`` coupled it to its own gate
   output and was dropped. ``early`` was raised to track 3 under ``dt1_n`` instead (0.04 fF apart).

Metal4 runs couple far
   ``rclk`` took 0.66 fF from ``early_int``'s Metal4 run 1.2 um away, since parallel Metal4 runs
   couple at about 0.045 fF/um here. The ``rclk`` run was cut to 12 um, clear of other runs.

Stacked pairs unbalanced their neighbours
   ``ref_ramp`` coupled 0.87 fF to ``sa_b`` but ``tap_ramp`` only 0.55 fF to ``sa_a``, and the
   ss_cold offset was -4.6 ps. The track packing put any two overlapping nets on neighbouring
   tracks, so one net of each pair sat a track lower everywhere. The cross-coupled gates take the
   far output from a short track pair of their own, and the nets that set the offset sit at fixed
   heights between the stacked pairs. Every unstacked pair is within 0.015 fF.

Trims loaded their neighbours
   A 3.9 um extension added 1.9 fF to ``tap_ramp``, since it ran 0.22 um beside an occupied track.
   Trims are drawn only where both neighbouring tracks are empty.

Latch nodes coupled on Metal4
   With the Metal4 runs of ``hold_n`` and ``early_int`` side by side (28.8 fF between them), the
   ss_cold offset was -21 ps. The two runs now cross the block far apart.

Replica head beside the line's head
   The first drawing placed the replica head at the start of the row, so ``rclk`` left the row about
   250 um from ``tap32``, and no two routes of one length could bring both to the detector with tap
   0's load. The replica head is drawn mirrored after the line's end dummy, so the two end dummies abut,
   the bias bars join there and ``rclk`` leaves about 26 um from ``tap32``.

Implant gap at the joint of a dummy and a block
   pSD.b at the joint between a stage end dummy and the next head's gate block: the dummy's implant
   reaches 80 nm past its side and the block's first PMOS implant starts 350 nm inside it. The gate
   blocks of both heads take a margin of 700 nm.

Gate former
-----------

Pass gate straight onto the leaf
   In the first cut of the receivers that set the polarity, one leaf of each tap was fed through an
   always-on transmission gate and the other through an inverter. The leaf crossings matched within
   4 ps, but odd OPEN values still opened 16.5 ps early and odd CLOSE values closed 65 ps late at tt,
   and the gate former's current rose to 269 uA: the pass gate put the leaf and the first two mux
   levels behind the receiver as one RC ladder, so the leaf crossing did not predict the mux output.
   A leaf driver now follows both sides, and the pass gate drives only that driver's gate.

Every leaf switched whatever the selects
   All leaves, every block's first two mux levels and all 16 four-way restoring inverters (61 uA on
   their own) switched every period. The leaf drivers are NOR gates held low outside the block of
   four taps that each mux selects: 179.6 uA against 234.9 uA at tt with OPEN 10 and CLOSE 16.

Inverter side's rise ahead of the pass side
   With the inverter behind the receiver at 0.6 um PMOS, odd OPEN values opened 4.1 ps late at tt and
   7.8 ps late at ss_cold. At 0.53 um the odd and even paths from tap event to SPAD node differ by
   +0.3, +1.8 and +2.0 ps at tt, ss_cold and ff_cold.

Operating point lost at sf
   The gate-chain deck at sf with OPEN 11 and CLOSE 17 failed gmin and source stepping and then the
   transient operating point: the switched-off leaf drivers and the block decoders leave series nodes
   that only leakage defines at DC. ``option rshunt=1e12`` converged with identical timing in a
   scratch deck. Open; no sign-off corner failed.

Tap loads compared at a 10 ps print step
   The benches' tap load against the gate former, and one select setting against another, seemed
   about 1 ps apart and drifting along the line. At a 1 ps step both are under 0.01 ps: the 1 ps was
   interpolation of the saved waveform.

A block change with the opening edge in flight
   In the opening sweep at ss_cold the step from OPEN 15 to 16 falls 11 steps after the tap-15 event,
   while that edge is still in the mux (it leaves 1.31 ns after the event). The new block's held-low
   leaf takes over at once, so OPEN 15 opens 0.50 step early. A block change must fall after the old
   tap's edge has left the mux and while both leaves are low. Open in the sweep, whose step comes
   after 11 taps; about 14 are needed at ss_cold.

Opening bench
-------------

One gate a period over the budget
   The first sweep at tt stopped at its 15-minute limit: the line, the gate former and the front
   end cost 6 to 8 CPU seconds a nanosecond, and the sweep is 113 ns. The bench's time was raised to
   30 minutes, and at about 13.5 CPU minutes a corner it runs outside CI (``make opening``).

Two gates a period moved the openings
   Running OPEN k and k + 16 in one period halved the run, but moved OPEN 1 to 15 by 0.15 to 0.34
   step after select steps that flip the OPEN parity. The cause was not found, so the bench keeps one
   gate a period.

Select steps opened the gate at the slow corners
   At ss_hot and ss_cold openings came 1.27 to 1.36 ns after their tap events, sooner than the
   tap-to-gate delay (1.65 and 1.71 ns): a select step that flips the parity reaches the gate
   through the fast polarity correction while the new tap's level still crosses the slow mux tree.
   Delaying the steps did not help. The bench now refuses an opening sooner than the measured gate
   delay; sweeping the even OPEN values and then the odd ones is the planned fix. Open.

Odd OPEN values open 29 ps early at tt
   The tap positions lie within 0.07 step, but the receiver, mux and polarity path passes the two
   edge directions with different delays, so the opening DNL is 0.330 step against 0.3. Open.

Whole circuit
-------------

Top run stalled at the first gates
   Lossless transmission lines that delayed the photon trigger from the SPAD-node opening stopped
   ngspice with "timestep too small" near the first gate. The trigger is delayed in the digital
   domain by XSPICE buffers, whose delays do not constrain the analog time step.

Search one code low at typical
   At iref 1.0 the search ended at code 15 while the largest code not shorter than a period was 16.
   With the code held the detector judged code 16 correctly, but after the step from code 32 the
   span was still 45 ps short 4.8 ns after the code moved, so the decision saw an unsettled bias.
   A decision slot is five periods, so the code moves two and a half periods ahead of the next
   launch. Calibration takes 45 cycles in place of 38.

Top bench ran the circuit twice
   In batch mode ngspice runs a deck's ``.tran`` line after its control block, so the whole circuit
   ran twice (42 minutes) and the second run found the co-simulated logic already spent. Control
   statements also cannot read ``.meas`` results in batch mode. The analysis and every measurement
   moved into the control block; the selected taps reach it as source voltages.

Gate chain had no operating point at ss_cold
   The direct Newton start of the operating point failed on the line, DAC, gate former and front end
   together ("timestep too small", node ``iref``). The command benches start the operating point
   with gmin stepping (``option noopiter``).

Whole circuit had no operating point at ss_cold
   After the stage resize the ``top`` run at ss_cold stopped the same way, so the whole ``signoff
   run`` of that commit measured no span, cycles or function there. The ``top`` deck also starts its
   operating point with gmin stepping; the rerun at all four corners solved.

Photon on the 200 ps line judged as undecided
   The ``top`` bench placed the inside photon OPEN nominal steps after the opening and judged it
   against nominal steps, so at ss, where the calibrated step is shorter, the photon read 190 ps
   inside and ``function`` read 0 although the photon counted. The photon is now judged against the
   measured SPAD-node opening and closing of its own period, with 10 ps for the bench's placement.

Gate bench timed the opening from the wrong tap edge
   At ss_hot the insertion delay exceeds the time from tap 0 to the OPEN tap, so the first opening
   after tap 0 belonged to the previous period and tap to opening read -0.86 ns. The opening is now
   found after its own tap edge.

Span error outside 50 ps at three corners
   ``signoff sim ... top`` at four corners, schematic: span error -1.4 ps at tt, -70.9 ps at
   ss_hot, -94.5 ps at ss_cold and +51.6 ps at ff_cold (before the odd/even balance: -17.5, -70.7,
   -70.1 and +52.2 ps). At
   ff_cold the search ends at code 9, where one LSB moves the span by about 115 ps, so even a
   perfect search with the half-LSB branch leaves up to 58 ps: the span against code goes as
   1/(code + 18.5) and the calibrated codes sit at the coarse end; the DAC needs finer steps at
   low codes. At both ss corners the cause is the tap load: the first-level transmission gate of
   each mux that OPEN or CLOSE turns on adds its far node to every tap of that parity, and the
   minimum tap buffer slows by tens of picoseconds under it at 1.08 V, while the replica of tap 0
   in the detector sees switched-off leaves. Line, DAC and gate former at ss_cold, code 42, first
   launch (a probe run with ``signoff sim`` on a scratch bench, schematic): reference to tap 0 629 ps
   with OPEN 10 and CLOSE 16, 547 ps with 11 and 17; span error -66 ps and +18 ps. The same parity
   effect moves every even or odd tap, so it also shifts the gate position with the parity of OPEN.
   A receiver inverter for each tap at each mux input now gives every tap the same load, and the
   replica and tap 32 carry the same pair; the searched half-LSB bit with quarter-LSB centring
   answers the coarse step. On the drawn line and detector (the CI run of this release) the span
   error is -19.4 ps at tt, -94.2 ps at ss_hot, -135.3 ps at ss_cold and +34.7 ps at ff_cold; the
   slow corners follow the drawn detector's own offset (see the phase detector). Open.

Span reading moved by the tolerance
   At the relative tolerance of 1e-3 that ``top`` used, the Newton tolerance on the DAC's bias lines
   is about 0.3 mV, and a millivolt there moves the span by up to 30 ps at ff_cold: the same run read
   +25.1 ps in the period where 1e-4 read +76.8 ps, and searched to 13, 1 rather than 13, 0. ``top``
   now runs at 1e-4, with ``xtrtol`` setting trtol back to 7 where XSPICE parts had cut it to 1;
   against a run at 1e-4 with a 5 ps step its readings moved by at most 4.1 ps (scratch runs at
   ff_cold, 926 CPU seconds against 1495).

Gate read while a count clear was high
   With the whole-circuit run one period shorter, the inside photon's ``clr`` pulse fell while the
   span and the SPAD-node edges were read at ss_cold, and the gate read 0.34 ns wide with
   ``function`` at 0 (``top`` at ss_cold, scratch run). ``top`` now reads the span and the gate in
   the outside photon's period, which no ``clr`` pulse reaches, and measures power over one period
   ahead of the first ``clr`` pulse.

Operate run stopped on the wrong tap-32 edge
   A probe that ended the operate run once tap 32 rose stopped at 4.07 ns: in operate mode the
   launch latch also passes the edge at the first reference edge, so tap 32 rises a period before
   the measured edge arrives, and the bench failed with a missing tap edge. The run keeps its fixed
   stop 1.5 periods after the measured edge.

Calibration logic
-----------------

Reset test saw unknown outputs at power-up
   A testbench variable that is set low where it is declared makes no event at time 0, so the
   asynchronous reset never fired. The test now starts ``rst_n`` high and takes it low at 0.5 ns.
   The design was unchanged.

Stray file in the project root after a control script
   In an ngspice control block ``>`` redirects output, so ``let x = (a > 0.6)`` wrote a file named
   ``0.6)``. Control scripts compare with ``gt``.

Logic power left out of the core power
   ``top`` ran the logic in Icarus and summed only the macro's supply monitors and the reference
   current, while every flop of the logic stayed clocked in operation. On the kit cells' transistor
   netlists at tt the logic drew 314.6 uW in operation (post step of ``top``, scratch run), which
   with the macro's 912.7 uW makes 1227 uW against 1000 uW. The post step of ``top`` now adds the
   logic's power, and a kit clock gate stops the clock of every flop but five in operation.

Clock gate made the outputs late
   One ``sg13g2_lgcp_1`` ahead of all 34 flops put 0.61 ns of gate and tree between ``ref_clk`` and
   the flops, and every output missed its half-period budget at the slow corner (worst setup slack
   -0.149 ns; -0.152 ns with ``sg13g2_buf_16`` in the tree). Five gates of at most eight flops each
   were worse (-0.298 ns): the tree was built behind every gate. With the five edge-gating outputs on
   the ungated clock the tree tool delayed that branch to match the gated one (-0.378 ns). These five
   now stay ungated, the tree is built without that insertion-delay matching, and ``code``, ``fine``
   and ``done``, which set the DAC 1.5 periods ahead of the next launch, have a period more: setup
   slack +0.189 ns, hold +0.073 ns. The logic then draws about 54 uW in operation.

No operating point for the logic's kit cells with KLU
   The first transistor run of the logic found no operating point (a singular matrix at a PSP noise
   node) and then crawled, 0.3 ns of transient in 29 s. With Sparse 1.3 in place of KLU the same
   deck took 8 s for 10 ns.

Behavioural model
-----------------

Model launch at code 0 with no current
   A model launch at code 0 printed zero current, an infinite lead-in and step, and zero tap delays.
   The DAC and delay laws were ``always @*`` blocks, which wait for an input event, and code 0 never
   changed at time 0. They are continuous assignments now, and the launch testbench stops on any
   delay that is not positive and finite.

Planted logic fault read as a crash
   With the trial bit cleared on the wrong sense of ``early`` the logic bench printed
   ``failures = 24``, but it also passed on the reset test's ``FATAL`` line, so the sign-off command
   took the run as failed to run and the fault as not caught (CI run of f47e9af, red). The bench now
   prints the reset test's two figures alone and keeps its full output in ``reset_test.log``.
