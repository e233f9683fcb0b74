Gate control
============

This is the plan of the gate-control logic, which is not built. Its review (R28 to R32 in the
design review) found four major faults that the plan must answer before it is built: gates of 1
to 3 taps, the input hold after ``load``, the reference-domain reader of ``photon`` and ``valid``,
and no select step in any transistor run.

The operation logic joins the calibration logic in ``ullage_logic``. It holds the gate position as
an OPEN register and a width in taps, drives the OPEN mux with OPEN and the CLOSE mux with OPEN plus
the width modulo 32, steps OPEN by one tap every N reference periods in sliding mode, and takes one
photon bit a period from the front end's count latch. The select and mode registers are clocked on
the falling reference edge, like every flop of the calibration logic. The photon bit is captured in
a second clock domain, on the falling edge of the front end's count window. The gate moves against
the reference by 1.84 ns over the corners (insertion delay 1.46 ns at ff_cold, 3.30 ns at ss_hot),
and only a signal taken from the gate itself can time the capture at every corner and every OPEN.

The count latch is cleared by the front end at every gate opening, by the short pulse that fires its
opening level shifter, so the latch is empty before the SPAD is armed and keeps its photon until the
next opening. The logic reads the latch after the window has closed, and holds ``clr`` high only
through reset and calibration.

No select step can be placed clear of the tap edges that it steers at ss_cold (see Select steps).
Each step is therefore taken with all ten select bits on one falling reference edge, and the
captures that follow it are marked not valid until the front end has seen clean gates again.

Ports
-----

The calibration ports (``ref_clk``, ``rst_n``, ``start``, ``early``, ``code``, ``fine``, ``done``,
``arm``, ``disarm``, ``op``, ``en``, ``clear``) are unchanged. Every output that drives the core
passes a kit buffer, and ``count`` and ``window`` reach the logic through kit buffers.

.. list-table::
   :header-rows: 1
   :widths: 12 8 6 14 60

   * - Port
     - Direction
     - Bits
     - Timing
     - Description
   * - ``count``
     - in
     - 1
     - read at ``window`` fall
     - Count latch of the front end
   * - ``window``
     - in
     - 1
     - capture clock
     - Count window of the front end (high while the count latch listens), delayed in the core by
       one ``sg13g2_dlygate4sd3_1``
   * - ``open_tap``
     - in
     - 5
     - static
     - OPEN taken at start and at ``load``
   * - ``width``
     - in
     - 4
     - static
     - Gate width in taps, 1 to 15, where 0 is taken as 1
   * - ``dwell``
     - in
     - 4
     - static
     - Sliding mode holds each OPEN for N = 2^(``dwell`` + 3) periods, 8 to 262144
   * - ``slide``
     - in
     - 1
     - synchronised
     - Sliding mode while high
   * - ``load``
     - in
     - 1
     - synchronised
     - A rising edge in operation takes ``open_tap`` and ``width`` in as one step
   * - ``osel``
     - out
     - 5
     - reference fall
     - OPEN tap select (``osel0`` to ``osel4``)
   * - ``csel``
     - out
     - 5
     - reference fall
     - CLOSE tap select (``csel0`` to ``csel4``)
   * - ``clr``
     - out
     - 1
     - reference fall
     - Holds the count latch clear from reset until the gate is in use
   * - ``photon``
     - out
     - 1
     - ``window`` fall
     - Count latch at the last window end
   * - ``valid``
     - out
     - 1
     - ``window`` fall
     - ``photon`` comes from a clean gate

``open_tap``, ``width`` and ``dwell`` must be steady from two periods before ``start`` or ``load``
until two periods after it. In ``tb/top.sp`` the logic takes one input vector of 21 bits and gives
one output vector of 27 bits through ``d_cosim``.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 14 6 14 10 56

   * - Register
     - Bits
     - Clock
     - Reset
     - Changes
   * - OPEN (``osel``)
     - 5
     - reference fall
     - 0
     - Loaded from ``open_tap`` on entry to SETTLE and at ``load``, incremented modulo 32 at each
       step in sliding mode
   * - WIDTH
     - 4
     - reference fall
     - 1
     - Loaded from ``width`` with OPEN
   * - ``csel``
     - 5
     - reference fall
     - 1
     - OPEN + WIDTH modulo 32, on the same edge as OPEN
   * - dwell count
     - 18
     - reference fall
     - 0
     - Counts periods in operation, restarts when the gate comes in use, at ``load`` and at each step
   * - blank
     - 1
     - reference fall
     - 1
     - High through reset and calibration until the gate is in use, and for two periods from each step
   * - ``clr``
     - 1
     - reference fall
     - 1
     - Falls when the gate comes in use
   * - valid synchroniser
     - 2
     - ``window`` fall
     - 0
     - Cleared asynchronously while blank is high, shifts in 1 otherwise
   * - ``photon``, ``valid``
     - 2
     - ``window`` fall
     - 0
     - ``count`` and the second synchroniser flop, once a window

Count clear and capture
-----------------------

Times here are counted from the gate's opening at the gate former output (node ``gate``), so OPEN
does not enter them. OPEN 0, OPEN 31 and the wrap behave alike, and a gate whose opening falls in
the period after its launching edge is handled like any other. The ``gate`` bench's waveforms put
the SPAD-node opening 0.54 ns after the gate node at tt and 0.67 ns at ss_cold (0.40 ns at ff_cold,
0.77 ns at ss_hot). The window opens once the armed anode is below the read threshold and closes on
the HV closing edge, at the SPAD-node closing. The capture edge follows the window end by the delay
cell, a kit buffer and the clock buffer, 0.45 ns at tt and 0.69 ns at ss_cold from the kit's typical
and slow timing tables (the slow table is for 125 C).

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - From the gate-node opening (ns)
     - tt, width 1
     - tt, width 15
     - ss_cold, width 1
     - ss_cold, width 15
   * - Window end (SPAD-node closing)
     - 0.65
     - 2.05
     - 0.80
     - 2.20
   * - Latch set by a photon 200 ps inside the closing (80 ps budget)
     - 0.53
     - 1.93
     - 0.68
     - 2.08
   * - Capture edge at the logic
     - 1.10
     - 2.50
     - 1.49
     - 2.89
   * - Next clear (next gate-node opening)
     - 3.20
     - 3.20
     - 3.20
     - 3.20
   * - Setup margin, with the count buffer and the flop's setup
     - 0.40
     - 0.40
     - 0.53
     - 0.53
   * - Hold margin
     - 2.10
     - 0.70
     - 1.71
     - 0.31

The hold margin is smallest at ss_hot and width 15 (0.21 ns), and it leaves out the clear's own path
through the front end. A latch set as late as 80 ps after the window end still meets setup by 0.20 ns
at tt and 0.33 ns at ss_cold, so ``count`` never moves near the capture edge. A gate that does not
arm the SPAD makes no window and no capture. No bench has run the front end below a width of 6 taps.

The clear must have ended before the window opens, which is at least the gate-node to SPAD-node
delay after the gate-node opening (0.40 ns at ff_cold). The opening pulse starts two inverters, a
NAND and a driver after the gate node and lasts three of the front end's delay stages. It has not
been simulated with the clear device, and the photon bench must show the latch free when the window
opens.

A ``clr`` timed from the reference cannot do this job. Two reference edges make it at least 1.6 ns
long, the latch is free for 3.2 ns less the gate and about 0.1 ns (1.55 ns at width 15), and that free
interval moves by 1.84 ns against the reference over the corners. A ``clr`` made from ``window``
inside the logic would need a delay to follow the capture, and the kit's Verilog cells carry no
delay, so the whole-circuit bench could not check it.

Select steps
------------

Every step of one tap flips ``osel0`` and ``csel0``, so every step (OPEN 0 to 31 and the wrap
alike) reverses the polarity correction of both muxes. The correction reaches the pulse former's NOR
long before the new tap's level has crossed the mux tree, and for that time the stepping side carries
the inverse of its tap. This can only be hidden while the other side holds the NOR low. The figures
below come from two scratch runs of the gate former alone on its schematic, outside CI (at tt and at
ss_cold, with 15 fF and the front end's input stage on ``gate``, taps held by sources behind 1 kohm
with one tap edge for the tap delays, and each select bit stepped alone through 1 kohm with 80 ps
edges). Their tap to ``gate`` delays are within 0.06 ns of the ``gate`` bench. The hold was measured
on the close side, and the open side's is taken as the same.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Delay at the NOR inputs (ns)
     - tt
     - ss_cold
   * - Tap edge to ``opened_n`` and to ``closed`` (opening, closing)
     - 0.77
     - 1.38 to 1.39
   * - Tap edge to ``closed`` (release)
     - 0.75
     - 1.30
   * - Hold of the close side
     - 1.57
     - 1.51
   * - ``osel0`` step to ``opened_n``, polarity path and mux tree
     - 0.11 and 0.87
     - 0.17 and 1.54
   * - ``csel0`` step to ``closed``, polarity path and mux tree
     - 0.06 and 0.87
     - 0.07 and 1.54
   * - ``osel4`` or ``csel4`` step through the tree
     - 0.32 to 0.42
     - 0.54 to 0.74
   * - Hold left over, OPEN step and CLOSE step
     - 0.81 and 0.76
     - 0.14 and 0.04

An OPEN step stays hidden only if it reaches the select pins 0.66 to 1.47 ns after the CLOSE tap's
edge at tt and 1.22 to 1.36 ns after it at ss_cold. Tap 0 follows its reference edge by 0.61 ns at
tt and 0.87 ns at ss_cold in ``top`` (its insertion delay less the ``gate`` bench's tap to opening),
so OPEN 0 with width 1 (CLOSE 1) needs 1.37 to 2.18 ns after the reference edge at tt and 2.19 to
2.33 ns at ss_cold. Width 15 or OPEN 31 moves both ranges by 0.1 ns a CLOSE tap, around the whole
period. The logic's own delay, about 0.13 ns longer at ss_cold, leaves at most 0.12 ns common to
both corners, which the two reference edges of a period reach for two CLOSE taps in 32 and with no
margin. A CLOSE step has 0.04 ns to spare at ss_cold. No instant clear of the steered tap edges
exists with this gate former, and the logic does not look for one.

A step is taken on one falling reference edge, with OPEN, WIDTH and all ten select bits together, and
blank rises on the same edge. The selects reach the gate former about 0.25 ns (tt) and 0.4 ns
(ss_cold) after that edge, and the upset is over at the gate node 0.4 + 1.54 + 0.28 = 2.2 ns after it
at ss_cold and at the SPAD node by 3.1 ns at ss_hot. It can cut the gate in progress, add a stray gate
and arm the SPAD at a stray time, and the next opening clears any count it leaves. The upset reaches
the windows of at most two gates, and the third is the front end's first after an upset. The valid
synchroniser is cleared asynchronously when blank rises and refills on two window edges after blank
falls, so the first capture marked valid is the third window end after blank falls, more than 12.8 ns
after the step edge.

Sliding mode
------------

In sliding mode OPEN starts at ``open_tap`` and moves one tap every N periods, wraps from 31 to 0 and
goes round until ``slide`` falls. The dwell count runs on the falling reference edge from the edge on
which the gate comes in use, and a step is taken on the edge where it returns to 0.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Falling reference edge
     - Action
   * - Step edge S
     - OPEN + 1 modulo 32, ``osel`` and ``csel`` change, blank rises and clears the valid
       synchroniser
   * - S + 2 periods
     - blank falls
   * - Third window end after S + 2
     - Captures are valid again
   * - S + N
     - Next step

Four or five captures a step are not valid, so N = 8 leaves three or more. The wrap from 31 to 0
moves the gate by 3.2 ns less 31 calibrated steps, 50 to 150 ps within the span error limit, and needs
nothing more. The OPEN 0 gate opens one reference edge later than the OPEN 31 gate, which the
window-timed capture follows. With ``slide`` low OPEN holds. A ``load`` is taken as one step to
``open_tap`` and ``width``, with the same blank, and restarts the dwell count.

Reset, calibration and done
---------------------------

``rst_n`` resets OPEN to 0, WIDTH to 1, ``osel`` to 0 and ``csel`` to 1, sets ``clr`` and blank, and
clears ``photon``, ``valid`` and the synchroniser through the synchronised reset. The window-domain
flops leave reset while the launch latch is held reset, so the line carries no edge and ``window``
does not move.

On the edge that enters SETTLE, OPEN and WIDTH are loaded and the selects take their values. The line
is idle then (``disarm`` is high until the first launch eight periods later), so this is the one
select change that no tap edge can meet. During SEARCH the launched pulses pass the muxes and make
stray gates, ``clr`` holds the latch clear and blank keeps every capture not valid.

The line stays cleared for 12 periods after ``done`` while the DAC's bias recovers from the cut of
its off branches, then ``op`` lets it carry the reference, and its stage bias lines recover from the
start of switching. The gate is in use from the period launched at the fifth rising edge after
``op``, the 17th after ``done``. On the falling edge 16 periods after ``done``, ahead of that launch,
``clr`` and blank fall and the dwell count starts. The first valid capture is the third window end
after that, and the first step comes N periods later.

Changes to the core and the architecture
----------------------------------------

The following are changes to the architecture and need its review:

- ``spad_frontend`` gains an output ``window``, its listen latch brought out so that the latch node
  carries no more than one small gate. Its count latch is also cleared by the opening pulse, so
  ``count`` holds a photon until the next opening or ``clr``, no longer until ``clr`` alone.
- ``ullage_gate`` gains an output ``window``, the front end's through one ``sg13g2_dlygate4sd3_1``
  and a kit buffer.
- ``osel`` and ``csel`` change during operation. The architecture's port table has them static.

``ullage_gate`` also passes ``osel0`` to ``osel4``, ``csel0`` to ``csel4`` and ``clr`` through
``sg13g2_buf_2``, as it does the calibration outputs. In ``tb/top.sp`` the select and ``clr``
sources give way to the logic, and OPEN and CLOSE become ``open_tap`` and ``width`` (CLOSE less OPEN
modulo 32).

Verification
------------

The self-checking logic bench must show, after every falling reference edge, ``osel`` equal to OPEN
and ``csel`` to OPEN + WIDTH modulo 32, select bits that change only on entry to SETTLE or on a step
edge and then all on that edge, blank high until the gate is in use and for exactly two periods from
each step, no capture marked valid before the third window end after blank falls, a step every N
periods with the wrap from 31 to 0, and the reset values above with no unknown output. The ``gate``
and ``photon`` benches must be run again with the ``window`` load on the listen latch, and the
photon bench must show the clear ended when the window opens at every corner. ``top`` reads its
photons from ``photon`` and ``valid``. The flow script takes ``window`` as a second clock,
asynchronous to ``ref_clk``. The capture figures above are estimates from the kit's timing tables
and the ``gate`` bench, and no run has simulated the window path yet.
