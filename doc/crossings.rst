Crossings
=========

The corners of the sign-off pair slow devices with low supply and worst-case passives, and fast
devices with high supply and best-case passives. The specification's ranges also allow three
crossings, and each block's shortest bench was run once at each of them, outside CI, on the drawn
delay line and phase detector (extracted) with the other blocks on their schematics. Every figure
below comes from one run of the bench named, with ``iref`` at its nominal 20 uA.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Core supply
     - Front end
     - Temperature
     - Resistors, capacitors
   * - ff_hot_low
     - ff
     - 1.08 V
     - 2.97 V
     - 85 C
     - typical
   * - ss_bcs
     - ss
     - 1.08 V
     - 2.97 V
     - 85 C
     - best case
   * - ff_wcs
     - ff
     - 1.32 V
     - 3.63 V
     - -20 C
     - worst case

The runs were made with a scratch configuration that holds these three corners and the benches of
``signoff/ullage_gate.toml``::

   signoff sim CROSSINGS.toml dac_range photon gate --corner ff_hot_low
   signoff sim CROSSINGS.toml detector dac_sweep --corner ff_hot_low

and the same for ``ss_bcs`` and ``ff_wcs``.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Limit
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - ``dac_range`` line at code 127 (ns)
     - 2.6 or less
     - 1.453
     - 2.176
     - 1.145
   * - ``dac_range`` line at code 0 (ns)
     - 3.8 to 8
     - 4.102
     - 5.758
     - 4.348
   * - ``photon`` false counts
     - 0
     - 0
     - 0
     - 0
   * - ``photon`` missed counts
     - 0
     - 0
     - 0
     - 0
   * - ``photon`` recharge end (ps)
     - 150 or less
     - 95.7
     - 112.6
     - 83.4
   * - ``gate`` width at the SPAD node (ns)
     - 0.4 to 0.8
     - 0.616
     - 0.625
     - 0.609
   * - ``gate`` trimmed code, step at it (ps)
     -
     - 8, 68.4
     - 30, 27.9
     - 8, 95.7
   * - ``detector`` offset (ps)
     - -8 to 8
     - -1.5
     - -2.0
     - -0.9
   * - ``detector`` clock to ``early`` (ps)
     -
     - 1124
     - 1758
     - 752
   * - ``dac_sweep`` starve currents rise over all 256 settings
     - yes
     - yes
     - yes
     - yes

Every block works at the three crossings and every row that its bench carries is met there, so no
crossing is kept as a row of its own. The whole circuit (``top``) was not run at the crossings.

Skewed devices
--------------

The corners of the sign-off pair NMOS and PMOS of one speed. At the skewed corners (sf and fs, 27 C,
1.2 V, typical passives) the rise and fall of every stage and tap buffer differ, which makes the odd
and even steps alternate. The calibrated line was run once at each with nominal devices
(``line_dnl`` trim, then two periods in operation, extracted line with the 1.0/0.6 um tap buffer and
schematic DAC; scratch configuration with the two corners added), and a probe of the same line read
the tap buffer's delay from the stage output to the tap for rising and falling taps. The line was
that of this release before its replica head and the DAC's gate cut, which do not change a tap.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tap DNL (step)
     - Stage outputs alone (step)
     - Odd and even step difference (step)
     - Tap buffer, rising and falling tap (ps)
   * - tt
     - 0.025
     - 0.045
     - -0.036
     - 90.2, 96.2
   * - sf
     - 0.127
     - 0.109
     - -0.240
     - 82.1, 104.7
   * - fs
     - 0.088
     - 0.034
     - +0.154
     - 98.5, 88.3

With the former 0.4/0.2 um tap buffer the same runs gave 0.199 step at sf and 0.251 step at fs, with
the buffer taking 139 and 168 ps (sf) and 165 and 140 ps (fs) for rising and falling taps. Both
skewed corners now stay under 0.15 step. At sf most of what remains comes from the stages
themselves, whose rise and fall differ through their switches, not from the buffer.
