Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the
worst corner. A second reading of the plan added R8 to R11. Each row gives the failing case, its
severity, the fix and the test or run that covers it. "Pending" means the covering check is listed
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
       delays those taps by about 80 ps (see the design failures, span error). Per-tap receivers at
       the mux inputs are the planned fix.
     - pending (``opening_error``), not built yet
   * - R9
     - Tap DNL judged on the schematic misses an extra wire delay that the drawn line adds to one
       stage.
     - serious
     - The calibrated DNL, with the schematic DAC and 20 mismatch samples, is the row of the drawn
       line's own configuration. ``tap_dnl`` stays pending until it passes there.
     - pending (``tap_dnl``), layout not drawn yet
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
