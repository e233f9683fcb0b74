Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the
worst corner. A second reading of the plan added R8 to R11. R12 to R17 come from a review of the
first landed circuit, and R18 to R23 from the review of the changed plan (tap receivers, a searched
half-LSB bit with quarter-LSB centring, four periods a decision) that answered R12. R24 to R27 come
from the review of the changed phase detector, which compares the two edges as ramps, before it was
drawn. R28 to R32 come from the review of the plan of the gate-control logic (``doc/gate_control.rst``),
which is not built. R33 to R40 come from the review of the plan of the tap interface and bias
(``doc/tap_interface.rst``), before it was built. R41 comes from the review of the recovery wait
after ``done``, before it was built. R42 records a fault found after landing, the logic's power in
operation. R43 comes from the reviews of the start of operation after ``done``, before it was built. Each row gives the failing case, its severity, the fix and the test or run that covers it. "Pending" means the covering check is listed
in ``signoff/pending`` and does not yet bind.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The detector clock copied only the launch latch set path, so the search set the lead-in,
       32 stages and the tap buffer to one period and tap 0 to tap 32 came out 100 to 170 ps short.
     - serious
     - The detector clock passes a replica of the clock gate, the set path, a starved lead-in stage
       on ``vbn`` and ``vbp`` and a loaded tap buffer. Span is tap 32 minus tap 0 for one edge.
     - ``top`` row ``span_error`` at every corner; ``cal`` row ``cal_code_error``, best code taken on
       the same span
   * - R2
     - A line delay taken as proportional to 1/I left code 0 short of 3.8 ns at the slow and the
       fast corner.
     - serious
     - The stage was fitted as ``a + b/I`` at every corner and the DAC sized from the fit. The slow
       corners gave a larger ``a`` than the plan assumed, so the base current is 18.5 LSB, not 36.
     - ``dac_range`` rows ``range_fast_end``, ``range_slow_end`` and ``slowest_line``, four corners,
       three ``iref``
   * - R3
     - The bang-bang search leaves an error of 0 to +1 step, which at the coarsest calibrated code
       exceeds 50 ps.
     - serious
     - A half-LSB branch, switched on by ``done``, centres the error. The 55 ps step of the plan is
       not reached: at ff_cold the search ends near code 9, where one LSB is about 115 ps (``top``,
       schematic), so the row is still open there.
     - ``top`` row ``span_error`` at every corner; ``cal`` row ``cal_code_error``
   * - R4
     - A count latch window set by the SPAD-node gate alone either counted the disarm ramp or missed
       a photon 200 ps inside, and a long recharge held early photons at ground.
     - serious
     - Low read threshold behind an HV pass device, latch set only by a rising anode, listening
       stopped by the HV closing edge, disarm ramp of 60 ps or less, recharge ending by 150 ps.
     - ``photon`` rows ``photon_outside`` and ``photon_inside`` (34 positions and idle periods) at
       every corner
   * - R5
     - A launch latch that powers up set launches no edge, so the detector reads a static high and
       clears the MSB whatever the line delay.
     - major
     - The logic holds ``disarm`` and ``clear`` high through reset and the settling wait.
     - Icarus reset test (row ``logic_reset``); ``cal`` search starts with the latch forced set by
       ``.ic``
   * - R6
     - Nothing defined the time origin of a photon, so ``make typ`` counted from the reference edge
       put the photon before the gate.
     - minor
     - Times are counted from the window origin, the SPAD-node opening less OPEN steps of the
       measured span. ``top`` prints the insertion delay from the reference edge.
     - ``make typ`` at PHOTON 1.2n, 0.6n and 1.8n; ``top`` figure ``insertion_delay_ns``
   * - R7
     - The CI time table undercounted devices and sweeps.
     - major
     - Every bench sets ``minutes``. Faults aim at short benches, never at ``top``. Measured times are
       in the README.
     - timed ``.ci/run``
   * - R8
     - A gate that opens at the wrong tap (two taps of equal polarity swapped in a mux) passes every
       row, because ``gate`` and ``top`` use one tap pair and the origin moves with the error.
     - serious
     - A row on the SPAD-node opening error, with OPEN stepped through 0 to 31 and CLOSE six taps
       later, including the wrap, against the origin measured once at OPEN = 0. A probe run found
       one such error already: a mux leaf turned on loads every tap of its parity, which at ss_cold
       delays those taps by about 80 ps (see the design failures, span error). A receiver for each
       tap at each mux removed it (R12).
     - ``make opening``, rows ``opening_error`` and ``opening_dnl`` (open items, outside CI)
   * - R9
     - Tap DNL judged on the schematic misses an extra wire delay that the drawn line adds to one
       stage.
     - serious
     - The line is drawn, and every bench of the macro simulates its extraction, so ``tap_dnl`` binds
       on the extracted line with its 20 samples. The drawn line's own configuration holds its
       nominal calibrated DNL at three corners with the schematic DAC.
     - ``tap_dnl`` (open: 0.359 step worst of 20); ``tap_dnl_drawn`` in the line's configuration
   * - R10
     - With the anode pass device's gate at ``vdd``, the read node reaches only about 0.38 V at
       ss_cold and 1.08 V, never trips the 0.5 V read threshold, and no photon counts.
     - serious
     - The pass gate is biased from ``vddh`` one HV diode above ``vdd`` (about 2.0 V), so the read
       node follows the anode to near ``vdd`` at ss_cold and stays at ``vdd`` at ff_cold.
     - ``photon`` rows at every corner, with the read node's maximum printed
   * - R11
     - A StrongARM clocked at the replica edge integrates after the clock, so a late tap edge still
       wins. Against ``vdd/2`` at ss_cold the search settles about 40 ps long.
     - serious
     - Tap 32 and its complement drive the amplifier, both delayed by a copy of its own sampling
       delay (a second StrongARM clocked by the data edge).
     - detector-only bench, row ``detector_offset`` (8 ps) at every corner
   * - R12
     - Span error -70.9 ps at ss_hot, -94.5 ps at ss_cold and +51.6 ps at ff_cold. A mux leaf turned
       on by OPEN or CLOSE loaded every tap of its parity while the replica saw an off leaf, and
       the calibrated code fell at 9 to 46 of 127, where one LSB moved the span by 90 to 115 ps.
     - serious
     - Every tap drives one receiver per mux, and tap 32 and the replica carry the same pair. The
       unstarved part of a stage was traced to the intrinsic gate delay of the process (45 to 57 ps a
       stage at ss_cold with the starve devices fully on, against 77 ps at the fast end), so no
       stage of this family brings the current ratio near 4 (see the design failures). The search
       instead settles a half-LSB bit as an eighth decision and a quarter-LSB branch centres the
       result, so quantisation is a quarter step. The base current was re-cut to 33 units for the
       extracted line. ``gate`` prints the step at the trimmed code at every corner.
     - ``top`` row ``span_error`` at every corner; ``gate`` figure ``step_at_code_ps``
   * - R13
     - The calibration took five reference periods a decision, not the four of the specification.
     - serious
     - Four periods a decision. The code moves 1.5 periods after the sample, since the amplifier
       can take most of half a period to decide at ss_cold, and the bias settles for 1.5 periods
       before the next launch. The DAC units were doubled to 0.44 uA and the PMOS diode with them:
       a step from code 8 to 4 at ff_cold with ``iref`` 1.1 leaves 0.13 LSB (about 17 ps) at the next
       launch, against 0.19 LSB after 2.5 periods with the old units.
     - Icarus reset test (``logic_reset``); ``top`` row ``cal_cycles``
   * - R14
     - ``tap_dnl`` was measured with every tap on switched-off leaves, while in operation half the
       taps carry an on leaf.
     - major
     - The receivers give every tap the same load whatever the selects, and the bench tap load is
       that receiver pair. ``gate`` prints the nominal odd and even step difference at every corner.
     - ``tap_dnl`` (20 samples, extracted line); ``gate`` figure ``odd_even_step``
   * - R15
     - No bench saw a gate placed at the wrong tap.
     - serious
     - The ``opening`` bench steps OPEN through 0 to 31 with CLOSE six taps later at the SPAD node
       against the origin at OPEN = 0. One sweep takes about 13.5 CPU minutes a corner, so it runs
       outside CI. A copy with taps 4 and 6 swapped at the OPEN mux gave an opening error of 2.06
       step at tt.
     - ``make opening``, rows ``opening_error`` and ``opening_dnl`` (open items, outside CI)
   * - R16
     - The whole CI run took 300 CPU minutes, past CI's limit on a 2-core machine.
     - serious
     - Shorter benches (see the README for each bench's time): ``top`` at a relative tolerance of
       1e-3 and two fewer operating periods, ``dac_range`` launched at the first period with the
       leaf of the tap load as its estimated capacitance, the DAC fault aimed at a DC sweep, the
       calibration proof on a window of settings, the photon sweep at a 10 ps step.
     - timed ``.ci/run``
   * - R17
     - The detector offset was -7.3 to +7.5 ps against 8 ps with no mismatch.
     - major
     - The replica and tap 32 carry the same receivers, and the detector runs 10 mismatch samples.
       The amplifier now compares the two edges as ramps (R24 to R27), and the drawn detector's
       nominal offset is -1.0 to -4.6 ps over the corners. The spread under mismatch is still open
       (R24).
     - rows ``detector_offset`` (met) and ``detector_offset_mismatch`` (10 samples at tt), open
   * - R18
     - The replica's tap buffer carried two receivers while tap 32 drove only the detector input.
     - serious
     - Tap 32 carries the same receiver pair inside the detector.
     - rows ``detector_offset`` and ``span_error``
   * - R19
     - The settling budget was set at the MSB step, while the diode transconductance is smallest at
       the low codes that ff_cold visits.
     - major
     - Checked at the worst case, a step from code 8 to 4 at ff_cold with ``iref`` 1.1, with the
       doubled units: 0.022 LSB after 2.5 periods and 0.13 LSB after the 1.5 periods that the slot
       leaves (probe runs with the line and the DAC, schematic).
     - probe run recorded in the design failures; not a CI row
   * - R20
     - The a + b/I rule under-predicted the step at the lowest calibrated code.
     - minor
     - The step is printed from the trim search at every corner instead of a budget.
     - ``gate`` figure ``step_at_code_ps``
   * - R21
     - A proof that allows one LSB cannot see a wrong eighth decision, worth half an LSB.
     - minor
     - The proof compares the searched code and fine bit with the best setting in half-LSB steps.
     - row ``cal_half_step`` (0.5 LSB) at three ``iref``
   * - R22
     - Tap routes of different lengths to the receivers in the gate former add DNL.
     - minor
     - Not taken in this release: the receivers stay in the gate former so that the line keeps 33
       tap ports. The routes are drawn equal when the top is drawn; until then every tap carries
       the same estimated 4 fF.
     - none yet (the top is not drawn)
   * - R23
     - The receivers add 128 devices to ``top``, whose CPU time was not recounted.
     - minor
     - ``top`` was timed again with the receivers (see R16).
     - timed ``.ci/run``
   * - R24
     - The ramp detector's spread under mismatch (a sigma of 7.5 ps over 10 samples at tt, more at
       ss_cold, where the tap edges are slower) takes the whole span budget left after quantisation
       and settling: three sigma near 36 ps at ss_cold put the span error near 58 ps.
     - serious
     - Not fixed in this release. The tap-side enable devices were lengthened to 0.26 um (9.4 to
       7.5 ps at tt); ten samples at ss_cold spread 15.9 ps. The next step is an offset trim that
       feeds one edge to both inputs ahead of the search.
     - row ``detector_offset_mismatch`` (10 samples at tt), open
   * - R25
     - At ss_cold the amplifier output crosses half the supply about 500 ps after the edges while the
       ramps reach the supply within about 100 ps, so the input pair's own offset integrates after
       the signal has gone.
     - serious
     - Checked with 10 samples at ss_cold: a 6 um tail, a 3/0.26 um input pair and a doubled
       cross-coupled pair left the spread at 14.6 to 18.0 ps against 15.9 ps, so the amplifier is
       not the main contributor and its sizes were kept.
     - probe runs in the design failures; row ``detector_offset_mismatch``, open
   * - R26
     - The budget table still gave 28 ps of quantisation and 38 calibration cycles.
     - minor
     - Eight decisions with quarter-LSB centring: 14 ps at the coarsest step, 42 cycles (43.7 in
       ``top``).
     - rows ``cal_cycles`` and ``span_error``
   * - R27
     - The replica clock stands for tap 0 only if the detector's enable input equals the part of
       the tap route that the replica leaves out; the longer enable devices load it more.
     - minor
     - Every tap carries a copy of the enable gate's tap-side pair in the gate former (and in the
       benches' tap load), so that tap 0, tap 32 and the replica clock carry one load. The replica's
       drawn clock wire is then the line's tap wiring and route, 4.41 fF, and tap 32's route outside
       the detector makes up the same total. ``top`` measures the span from tap 0 and tap 32 themselves.
     - ``top`` row ``span_error`` at every corner
   * - R28
     - Gates of 1 to 3 taps in the gate-control plan: the front end's count window is high for under
       0.11 ns at width 1 (tt), shorter than the capture flop's smallest clock pulse (0.15 to
       0.27 ns), and at width 1 the disarm PMOS turns on while the recharge pulse may still be on.
     - major
     - Not built. The plan must clamp the width to 4 taps or more and run the photon bench at width 4
       at every corner.
     - row ``logic_bench``, pending
   * - R29
     - The plan lets ``open_tap``, ``width`` and ``dwell`` change 6.4 ns after ``load``, while a
       two-flop synchroniser and an edge detect take them up to 12.8 ns after it.
     - major
     - Not built. Hold the inputs four periods, or capture them on the synchronised edge.
     - row ``logic_bench``, pending
   * - R30
     - ``photon`` and ``valid`` change at a phase that moves over 3.1 ns of the period with OPEN, so a
       reader clocked by the reference meets their change inside its setup and hold window in every
       period at some OPEN.
     - major
     - Not built. Count in the window's clock domain and hand the totals over once a step.
     - row ``logic_bench``, pending
   * - R31
     - No transistor run takes a select step: in ``top`` the first valid capture after the first
       sliding step falls after the end of the run, so the wrap and a carry through all select bits
       rest on two runs of the gate former alone.
     - major
     - Not built. A step case at OPEN 31, width 15, with a photon in the first valid gate after the
       step, at every corner, within the CI time.
     - row ``logic_bench``, pending
   * - R32
     - Seven minor findings on the same plan: a capture delay taken from unloaded timing tables, ``valid``
       sampled from a flop that the blanking clears, no CPU figure, the whole-circuit target's width
       mapping, no time constant for the count latch, the window clock left unconstrained in the
       flow, and a calibration port named differently from the plan.
     - minor
     - Not built; each goes into the plan before it is built.
     - row ``logic_bench``, pending
   * - R33
     - The plan's span budget counted the quantisation as a quarter of a step without saying that the
       search settles the half-LSB bit, and at ff_cold, where a step is 77 to 89 ps, the quantisation
       alone then nearly fills 30 ps; the difference between the launched span and the span in
       operation was not measured.
     - serious
     - The search does settle the half-LSB bit, so the one-sided error is within half a step. The
       ``gate`` bench now prints the operation shift (the span in operation less the launched span at
       the same setting), 0.07 to 0.22 step longer in operation, and the centring branch on ``done``
       is three eighths of an LSB, which centres both. A ninth decision was not needed at the
       measured figures and is not built.
     - ``top`` row ``span_error`` and the span budget table by part at every corner
   * - R34
     - Stopping the off branches at their drains when ``done`` rises takes their mirrors out of
       saturation, which pulls charge from the shared gate line and moves every on branch until the
       line recovers.
     - major
     - Seen in a run: the span in operation came out 0.34 to 0.90 ns long 17 ns after ``done``.
       Off branches are stopped at their mirror and cascode gates instead, which leave their lines
       through pass devices that open two gate delays before the gates are grounded.
     - ``top`` rows ``span_error`` and ``core_power`` at every corner; DAC step probe in the design
       failures
   * - R35
     - The first replica head took ``en`` on its reset gate where the line takes ``op``, so the edge
       that set it also released its reset, unlike the line's launch.
     - major
     - The replica takes ``en`` where the line takes ``arm``, ``clear`` where it takes ``disarm``, and
       ground where it takes ``op``; ``clear`` resets it at the end of every slot and in reset.
     - ``top`` replica error at every corner
   * - R36
     - The starve family at one longer length loads ``vbp`` with up to 2.8 times the gate area, against
       the bias settling after a code step, and the worst steps are the large ones early in the search.
     - major
     - The PMOS family is drawn at 0.2 um, not 0.26 um, with the DAC's units doubled; settling probes
       at ss_cold and ff_cold are in the design failures.
     - ``top`` and ``cal`` rows; settling probes
   * - R37
     - Receivers with a stage added behind every tap switch on every tap in operation and raise the gate
       former's power.
     - major
     - One receiver a tap feeds both muxes, and the leaf drivers outside the selected block of four
       taps are held low, so only four leaves a mux switch.
     - ``top`` power by block at tt
   * - R38
     - A wider tap buffer loads every stage node and draws short-circuit current on the slow starved
       edge.
     - minor
     - The buffer is 1.0/0.6 um, which halves its delay and load sensitivity; the range rows and the
       line's power were run again.
     - ``dac_range`` rows; ``top`` power by block
   * - R39
     - With the replica head at the start of the row, ``rclk`` leaves about 250 um from ``tap32``, so
       no two routes of one length reach the detector with tap 0's load.
     - minor
     - The replica head is drawn mirrored after the line's end dummy, so ``rclk`` leaves about 26 um
       from ``tap32``; both carry a gate former receiver and routes of one length.
     - ``top`` replica error at every corner
   * - R40
     - The span budget left out the switching of ``done`` itself and the core supply.
     - minor
     - The first is part of the operation shift and the centring. The bench supply is ideal, so the
       supply's share is given by the frozen-code drift run (about 2 to 5 ps a millivolt), not by
       ``top``.
     - ``gate`` operation shift; ``make drift``
   * - R41
     - ``done`` cuts the off branches, whose pass devices pull the DAC's shared lines down: span error
       +77 ps at ff_cold in the first periods. The wait's review added bench length and cut-off
       events.
     - serious
     - ``op`` rises 16 periods after ``done``, the line cleared until then.
     - ``top`` row ``span_error_operation``; reset test
   * - R42
     - The logic's flops stayed clocked in operation and no bench counted them: 314.6 uW on the kit
       cells at tt, core power 1227 uW.
     - serious
     - A kit clock gate stops all flops but the five edge-gating outputs once ``op`` is set.
     - ``top`` post step, row ``core_power``; ``flow`` slack
   * - R43
     - Switching from a cleared line kicks ``vbp`` and ``vbn``: first period -64.9 ps at ff_cold, 13, 1.
     - serious
     - ``op`` rises 12 periods after ``done``; gate in use from the fifth rising edge after ``op``.
     - ``held`` row ``span_error_held``; ``make held``
