Tap interface and bias
======================

This is the plan of a change to the delay line, the starve DAC, the phase detector and the gate
former. It keeps the architecture of the macro (a 32-stage current-starved line calibrated once by
a successive-approximation search against a bang-bang detector, two 32:1 muxes, a pulse former and
the front end) and changes how the taps are taken off the line, how the stages are biased, where
the detector's replica of the lead-in lives, and what the DAC draws in operation. Its review (R33 to
R40 in the design review) changed three points before they were built: the off branches of the DAC
are stopped at their mirror and cascode gates, not at their drains; one receiver a tap feeds both
muxes through an inverter side and a pass side, with the leaves outside the selected block held
low; and the centring branch is three eighths of an LSB, since the span in operation runs longer than
the launched span. The README describes the design as built.

The design before the change (extracted line and detector, schematic DAC and gate former) measured:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - Limit or aim
   * - Tap DNL, 20 mismatch samples at tt
     - 0.399 step
     - 0.3 step
   * - Tap DNL, nominal, at sf and fs (27 C, 1.2 V)
     - 0.199 and 0.251 step
     - 0.15 step
   * - Tap buffer, input to output at tt
     - about 150 ps, 12 ps a femtofarad of load
     - a small part of a step (100 ps at tt)
   * - Opening DNL at tt, opening error at tt
     - 0.380 and 0.365 step
     - 0.3 and 0.5 step
   * - Replica clock against tap 0 at tt and ss_cold
     - 13 to 20 ps and 29 to 40 ps ahead, moving up to 11 ps with the selects
     - 5 ps
   * - Core power at tt
     - 973 uW
     - 1000 uW, with about 15 percent kept
   * - Span error
     - +4.2, -42.9, -46.9, +30.3 ps (tt, ss_hot, ss_cold, ff_cold)
     - 50 ps, with about 20 ps kept

Bias devices
------------

The DAC's PMOS output diode sets ``vbp`` for the 33 stage PMOS starve devices, and a PMOS copy of it
feeds the NMOS output diode that sets ``vbn`` for the 33 NMOS starve devices. The copy and the two
diodes are shared by every stage, so their mismatch sets the ratio of falling to rising starve
current of the whole line at once and makes every other step long. Today they are 4/0.13 um (PMOS
diode and copy) and 2/0.26 um (NMOS diode), against 8.6/0.13 um and 3.7/0.26 um stage devices, and
a mismatch run by device group put about as much DNL on them (0.074 step rms) as on the 33 tap
buffers and more than on the 33 pairs of stage starve devices (0.044 step rms).

The change draws the whole starve family, the two diodes, the copy and the 66 stage starve devices,
at one channel length, so that the diodes copy the stage devices' short-channel currents at every
corner, and gives the shared devices at least four times their present area, which halves their
share of the mismatch. A longer stage device loads ``vbn`` and ``vbp`` with more gate capacitance,
and the DAC must still settle to 1/8 LSB within the 1.5 periods between a code step and the next
launch. The diodes' current may rise for that, within the power budget below.

Tap buffer
----------

Every stage output drives the next stage and one tap buffer, and the buffer drives the tap (two
mux receivers, a copy of the detector's input and about 4 fF of route). The starved stage's output
edge is slow, and the 0.4/0.2 um buffer on it is slow too: 150 ps at tt, so its rise and fall
imbalance at the sf and fs corners (165 against 140 ps) and any load difference between taps move
the taps. The new buffer has the drive to take the tap load in a small part of a step (under 50 ps
at tt, under 4 ps a femtofarad), at an input load that keeps the line's fast end (2.6 ns at code 127,
ss_cold, ``iref`` 0.9) with margin. Its short-circuit current on the slow input edge counts in the
power budget.

Receivers
---------

Each tap drives one receiver per mux, the same device pair on every tap, so that no select and no
parity changes the load on a tap buffer. Today every receiver is an inverter and the polarity
correction follows the mux, so odd and even taps' events cross the receiver, five transmission-gate
levels and the correction as opposite edges, and odd OPEN values open 29 ps early at tt. The change
sets the polarity at the receivers: behind the common tap-side inverter, the odd taps' receivers
add the inversion that the even taps' do not, through a stage of matched delay, so that every mux
leaf carries the event as the same edge and the mux tree and the pulse former see one edge
direction only. The polarity correction after the mux goes. The gate former's supply current must
not rise.

Replica
-------

The detector's clock must rise one period after a launch exactly when tap 0 rises. Today the
detector holds its own copy of the clock gate, the launch latch's set path, the lead-in stage and a
tap buffer, drawn in its own row beside the sense amplifier. Its extracted nets differ from the
line's (the clock gate output 4.07 against 3.19 fF, the gated clock 7.47 against 9.12 fF), so the
replica clock runs ahead of tap 0 by 13 to 40 ps over the corners, and hand trims of its wires did
not close the gap.

The change moves the replica into the line. The line's row ends with a second head built of the
line's own cells in the line's own placement and drawn mirrored, so that the two end dummies abut
and ``rclk`` leaves the row next to ``tap32``. The replica head holds the clock gate copies, the set
and reset gates and the launch latch, a pass dummy, a lead-in stage, one stage as its load, and an
end dummy. Its set gate takes ``en`` where the line's takes ``arm``, its reset gate takes ``clear``
where the line's takes ``disarm``, and its ``op`` input is grounded. The replica's tap buffer drives a
new line output ``rclk``. The replica takes the reference on pins of its own (``ref_replica``,
``refb_replica``), joined to ``ref`` and ``refb`` outside the line, so that no wire between the two
heads passes over either of them.

In each slot of the search the line launches at rising edge R0 (``arm`` high, ``disarm`` and ``op``
low). The logic raises ``en`` on the falling edge after R0 and drops it on the next, so the replica
latch sets at R1 with ``clear`` and ``op`` low, which is the state of the line's latch at R0, and
``rclk`` rises through the gates that launched tap 0 one period earlier. ``clear`` is high from the
falling edge after R2 to the one after R3, so the replica latch is reset at R3 and ``rclk`` is low
whenever ``en`` rises. In reset and during the settling wait ``clear`` is high, so the first slot
starts from a reset replica too. In operation ``en`` and ``clear`` stay low and the replica holds.

``rclk`` and ``tap32`` reach the detector, which sits under the end of the row, over routes of one
length. Each carries the two receiver copies and the detector's enable gate inside the detector,
and the top's estimate of each route (0.96 fF) is chosen so that each net carries what tap 0 carries
(two receivers, the detector input copy, 4 fF of route). The detector keeps the sense block: the two
enable gates, the ramp and clock inverters, the StrongARM and the output latch. Its ports become
``rclk tap32 en clear early vdd vss``; it no longer takes ``ref``, ``vbn`` or ``vbp``. The line's
ports gain ``ref_replica``, ``refb_replica``, ``en``, ``clear`` and ``rclk``.

Because the replica's wiring is the line's, its error no longer depends on hand trims. What remains
is the difference between the loads of ``rclk`` and tap 0 behind their buffers: tap 0's receivers
drive mux leaves whose load follows the selects, the replica's receivers drive fixed leaves. A
stronger tap buffer makes this small, and ``top`` prints the replica error at every corner.

DAC in operation
----------------

Every switched branch of the DAC steers its current either to ``vbp`` or to ``vdd``, so that a code
step leaves no slow tail during the search. After ``done`` the code never changes, and the branches
that are off still draw about 100 uA from ``vdd`` at the typical code. With ``done`` high, the dump
switch of every branch is turned off, so an off branch carries no current. The branches that are on
are not touched, so the frozen bias keeps its value when ``done`` rises, apart from the quarter-LSB
branch that ``done`` turns on.

Power budget
------------

The top reads the current of each block through a zero-volt supply monitor of its own, so that
``top`` prints the power of the DAC, the line, the detector, the gate former, the front end's core
side and the interface buffers. A scratch run of the gate chain at tt (trimmed code 14, line in
operation, taps 0 to 31 on the gate former) measured 196 uW in the DAC, 349 uW in the line, 281 uW
in the gate former and 95 uW in the front end's core side.

.. list-table::
   :header-rows: 1

   * - Block at tt, 312.5 MHz, no photons
     - Before (uW)
     - Budget (uW)
   * - DAC, including ``iref``
     - 220
     - 100
   * - Delay line with tap buffers, replica stopped
     - 349
     - 380
   * - Gate former
     - 281
     - 250
   * - Detector, clock gated
     - under 10
     - 10
   * - Front end core side, reference and logic buffers
     - about 120
     - 110
   * - Total (limit 1000)
     - 973
     - 850

Span budget
-----------

The span error is kept by part at every corner, each part from a run: the replica error (``top``,
last launch of the search), the detector's offset (detector bench), the quantisation left after the
quarter-LSB centring (a quarter of the step at the calibrated code, 22 ps at ff_cold where the step
is 89 ps), and the difference between the launched span in calibration and the span in operation at
the same setting (bias settling and the line's own switching on the bias). The parts add to 30 ps or
less at every corner, so that about 20 ps of the 50 ps limit is kept. Where one part dominates, the
design is changed there. The budget table by corner is kept in the project's documents with the run
of each part.

Cases to check
--------------

- ss_cold, ``iref`` 0.9, code 127: the fast end with the new buffer load on every stage output.
- ss_cold, code 63 to 64 and ff_cold, ``iref`` 1.1, code 8 to 4: DAC settling on the heavier bias
  lines within 1.5 periods of the next launch.
- tt and ss_cold, OPEN and CLOSE selects 0/6, 10/16 and 31/5: the replica error against tap 0.
- ff_cold: the span budget, where the step at the calibrated code is largest.
- Any corner, ``done`` rising: the bias with the off branches' dump switches opened.
- An odd and an even OPEN at tt and ff_cold: the tap-event to SPAD-node opening delay.
