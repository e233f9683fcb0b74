* the macro on the whole-circuit bench: supplies, reference, reference current, static tap selects,
* the bench SPAD and the count reader. The deck sets vdd, vddh, iref_scale, period, open_tap,
* close_tap, v_bd and v_ex, and drives the logic inputs and the photon node

* supplies and the reference
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vcathode cathode 0 {v_bd + v_ex}
vref ref_source 0 pulse(0 {vdd} 0.2n 100p 100p 1.5n {period})
rref ref_source ref_clk 50
iref vdd iref {20u*iref_scale}
rirefsource vdd iref 10meg

* tap selects, static
vosel0 osel0_s 0 {vdd*(floor(open_tap/1) - 2*floor(open_tap/2))}
rosel0 osel0_s osel0 1k
vosel1 osel1_s 0 {vdd*(floor(open_tap/2) - 2*floor(open_tap/4))}
rosel1 osel1_s osel1 1k
vosel2 osel2_s 0 {vdd*(floor(open_tap/4) - 2*floor(open_tap/8))}
rosel2 osel2_s osel2 1k
vosel3 osel3_s 0 {vdd*(floor(open_tap/8) - 2*floor(open_tap/16))}
rosel3 osel3_s osel3 1k
vosel4 osel4_s 0 {vdd*(floor(open_tap/16) - 2*floor(open_tap/32))}
rosel4 osel4_s osel4 1k
vcsel0 csel0_s 0 {vdd*(floor(close_tap/1) - 2*floor(close_tap/2))}
rcsel0 csel0_s csel0 1k
vcsel1 csel1_s 0 {vdd*(floor(close_tap/2) - 2*floor(close_tap/4))}
rcsel1 csel1_s csel1 1k
vcsel2 csel2_s 0 {vdd*(floor(close_tap/4) - 2*floor(close_tap/8))}
rcsel2 csel2_s csel2 1k
vcsel3 csel3_s 0 {vdd*(floor(close_tap/8) - 2*floor(close_tap/16))}
rcsel3 csel3_s csel3 1k
vcsel4 csel4_s 0 {vdd*(floor(close_tap/16) - 2*floor(close_tap/32))}
rcsel4 csel4_s csel4 1k

* the macro
xdut ref_clk iref code0 code1 code2 code3 code4 code5 code6 fine done arm disarm op en clear
+ osel0 osel1 osel2 osel3 osel4 csel0 csel1 csel2 csel3 csel4 clr early count spad vdd vddh 0 ullage_gate
xwspad spad 0 cparasitic c=10f
xspad cathode spad photon 0 spad_model v_bd={v_bd}
xcount count_out count vdd 0 sg13g2_buf_1

* both heads of the line start reset, which the logic's reset makes them anyway: without the hint
* the operating point of the whole circuit found no solution
.nodeset v(xdut.xline.q)=0 v(xdut.xline.qb)={vdd} v(xdut.xline.replica_q)=0 v(xdut.xline.replica_qb)={vdd}
