# ullage-gate

ullage-gate is a time-gating macro for a wearable time-domain near-infrared oximetry chip on IHP
SG13G2. It opens a sub-nanosecond gate on one SPAD pixel and places it in 100 ps steps across the
3.2 ns period of a 312.5 MHz reference, so photon timing follows from the gate position alone and the
pixel needs no TDC. A 32-stage current-starved delay line is calibrated once at start-up by a
successive-approximation search of a 7-bit starve DAC against a bang-bang phase detector, so that
its 32 stages span one reference period. Two 32:1 muxes pick the OPEN and CLOSE taps, a pulse former
makes the gate, and an HV front end arms the SPAD for the gate and latches a photon.

```
                 iref   code[6:0], done
                   |     |
             +-----v-----v-+
             | starve_dac  |
             +------+------+
                    | vbn, vbp
                    v
 ref_clk --->+----------------------------+ tap0..tap31 +--------------+  gate  +----------------+
 arm, disarm | delay_line                 |------------>| gate_former  |------->| spad_frontend  |--> count
 op -------->| launch latch, lead-in,     |             | 2 x 32:1 TG  |        | 2 level shift, |
             | 32 starved stages, buffers |             | muxes, pulse |        | recharge, HV   |<-> spad
             +-------------+--------------+             | former       |        | disarm, count  |
                           | tap32                      +------^-------+        +-------^--------+
                           v                                   | osel, csel             | clr
 ref_clk --->+-------------------------+  early   +-------------------+
 vbn, vbp -->| phase_detector          |--------->| ullage_logic (SV) |--> code, done, arm, disarm,
 en, clear ->| replica ahead of tap 0, |          | SAR calibration   |    op, en, clear
             | StrongARM, output latch |          +-------------------+<-- rst_n, start, ref_clk
             +-------------------------+
```

## Results

RESULTS_TABLE

## Use

The project needs `ngspice` (45, with XSPICE `d_cosim` and its Icarus bridge `ivlng`), Icarus
Verilog, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with NumPy, pytest and Matplotlib, and
`signoff`, the sign-off command that runs the benches at the corners and judges every row of the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every
failure is on the list of open items in `signoff/pending`, which CI prints.

    make typ OPEN=10 CLOSE=16 PHOTON=1.2n   # whole circuit at typical, one photon
    make test                               # pytest, the logic reset test, then signoff run

PHOTON is counted from the window origin, the SPAD-node opening that OPEN = 0 would give in the same
period. Other targets: `make corners` and `make mc` (corner and mismatch benches), `make cal` (the
calibration proof), `make rtl` (the Icarus model for `d_cosim`) and `make datasheet`. `make layout`,
`make extract` and `make model` stop with a message, since the layout and the behavioural model are
not built yet.

## Files

| Folder | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block, and the analog top `ullage_gate` |
| `rtl/` | calibration logic `ullage_logic` with its SAR, and the `d_cosim` wrapper |
| `tb/` | bench decks, the bench SPAD model and the tap load |
| `ullage/` | timing measurement, trim search and the command benches |
| `tests/` | pytest cases, the Icarus reset test, the planted fault and own test inputs |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `doc/` | design review findings and design failures |
