* gate former: one receiver a tap, two 32:1 tap muxes and the pulse former

.subckt gate_former_inv a y vdd vss wn=0.5u wp=1u
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends gate_former_inv

* transmission gate, conducting while s is high
.subckt gate_former_tg a s sb y vdd vss w=0.3u
xmn a s y vss sg13_lv_nmos w={w} l=0.13u ng=1
xmp a sb y vdd sg13_lv_pmos w={w} l=0.13u ng=1
.ends gate_former_tg

* leaf driver, not a while off is low and held low while off is high; a sits next to the output
.subckt gate_former_leaf a off y vdd vss
xmp1 mid off vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmp2 y a mid vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmn1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmn2 y off vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends gate_former_leaf

* tap receiver, the only device on its tap. An inverter and an always-on transmission gate behind
* it each feed a leaf driver, so that the two leaves carry opposite edges of the tap's event and
* every tap carries the same devices whatever its parity and the selects. The inverter side's rise
* is trimmed by its PMOS width to the pass side's
.subckt gate_former_receiver tap leaf_b leaf_t off_b off_t vdd vss
xmp rx tap vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
xmn rx tap vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2
xinvert rx b vdd vss gate_former_inv wn=0.3u wp=0.53u
xpass rx vdd vss t vdd vss gate_former_tg w=0.3u
xleaf_b b off_b leaf_b vdd vss gate_former_leaf
xleaf_t t off_t leaf_t vdd vss gate_former_leaf
xwrx rx vss cparasitic c=0.3f
xwb b vss cparasitic c=0.2f
xwt t vss cparasitic c=0.2f
xwleaf_b leaf_b vss cparasitic c=0.5f
xwleaf_t leaf_t vss cparasitic c=0.5f
.ends gate_former_receiver

* the tap-side pair of the phase detector's enable gate as a gate load, so that every tap
* carries the input that tap 32 and the detector's replica of tap 0 carry
.subckt gate_former_detector_input tap vdd vss
xmp vdd tap vdd vdd sg13_lv_pmos w=0.4u l=0.26u ng=1
xmn vss tap vss vss sg13_lv_nmos w=0.4u l=0.26u ng=1
.ends gate_former_detector_input

.subckt gate_former_nand3 a b c y vdd vss
xmp1 y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmp2 y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmp3 y c vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmn1 y a m1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmn2 m1 b m2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmn3 m2 c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends gate_former_nand3

* block decoder: off k is low for the four leaves that the upper select bits pick
.subckt gate_former_decode sel2 sel3 sel4 off0 off1 off2 off3 off4 off5 off6 off7 vdd vss
xi2 sel2 s2b vdd vss gate_former_inv wn=0.3u wp=0.6u
xi3 sel3 s3b vdd vss gate_former_inv wn=0.3u wp=0.6u
xi4 sel4 s4b vdd vss gate_former_inv wn=0.3u wp=0.6u
xd0 s2b s3b s4b off0 vdd vss gate_former_nand3
xd1 sel2 s3b s4b off1 vdd vss gate_former_nand3
xd2 s2b sel3 s4b off2 vdd vss gate_former_nand3
xd3 sel2 sel3 s4b off3 vdd vss gate_former_nand3
xd4 s2b s3b sel4 off4 vdd vss gate_former_nand3
xd5 sel2 s3b sel4 off5 vdd vss gate_former_nand3
xd6 s2b sel3 sel4 off6 vdd vss gate_former_nand3
xd7 sel2 sel3 sel4 off7 vdd vss gate_former_nand3
xwoff0 off0 vss cparasitic c=1.5f
xwoff1 off1 vss cparasitic c=1.5f
xwoff2 off2 vss cparasitic c=1.5f
xwoff3 off3 vss cparasitic c=1.5f
xwoff4 off4 vss cparasitic c=1.5f
xwoff5 off5 vss cparasitic c=1.5f
xwoff6 off6 vss cparasitic c=1.5f
xwoff7 off7 vss cparasitic c=1.5f
.ends gate_former_decode

* 2:1 mux, b when s is high
.subckt gate_former_mux2 a b s sb y vdd vss w=0.3u
xa a sb s y vdd vss gate_former_tg w={w}
xb b s sb y vdd vss gate_former_tg w={w}
.ends gate_former_mux2

* 4:1 mux of leaves, then an inverter to restore the edge after two series gates
.subckt gate_former_mux4 i0 i1 i2 i3 s0 s0b s1 s1b yb vdd vss
xl0 i0 i1 s0 s0b n0 vdd vss gate_former_mux2 w=0.3u
xl1 i2 i3 s0 s0b n1 vdd vss gate_former_mux2 w=0.3u
xl2 n0 n1 s1 s1b n2 vdd vss gate_former_mux2 w=0.5u
xw0 n0 vss cparasitic c=1f
xw1 n1 vss cparasitic c=1f
xw2 n2 vss cparasitic c=1.5f
xbuf n2 yb vdd vss gate_former_inv wn=0.5u wp=1u
.ends gate_former_mux4

* 32:1 mux of leaves, the same five gates on every path; y follows the selected leaf
.subckt gate_former_mux32 leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7 leaf8 leaf9 leaf10 leaf11
+ leaf12 leaf13 leaf14 leaf15 leaf16 leaf17 leaf18 leaf19 leaf20 leaf21 leaf22 leaf23 leaf24 leaf25
+ leaf26 leaf27 leaf28 leaf29 leaf30 leaf31 sel0 sel1 sel2 sel3 sel4 y vdd vss

* select drivers, one per level
xs0 sel0 s0b vdd vss gate_former_inv
xs1 sel1 s1b vdd vss gate_former_inv
xs2 sel2 s2b vdd vss gate_former_inv
xs3 sel3 s3b vdd vss gate_former_inv
xs4 sel4 s4b vdd vss gate_former_inv
xt0 s0b s0 vdd vss gate_former_inv
xt1 s1b s1 vdd vss gate_former_inv
xt2 s2b s2 vdd vss gate_former_inv
xt3 s3b s3 vdd vss gate_former_inv
xt4 s4b s4 vdd vss gate_former_inv

* first two levels
xq0 leaf0 leaf1 leaf2 leaf3 s0 s0b s1 s1b q0 vdd vss gate_former_mux4
xq1 leaf4 leaf5 leaf6 leaf7 s0 s0b s1 s1b q1 vdd vss gate_former_mux4
xq2 leaf8 leaf9 leaf10 leaf11 s0 s0b s1 s1b q2 vdd vss gate_former_mux4
xq3 leaf12 leaf13 leaf14 leaf15 s0 s0b s1 s1b q3 vdd vss gate_former_mux4
xq4 leaf16 leaf17 leaf18 leaf19 s0 s0b s1 s1b q4 vdd vss gate_former_mux4
xq5 leaf20 leaf21 leaf22 leaf23 s0 s0b s1 s1b q5 vdd vss gate_former_mux4
xq6 leaf24 leaf25 leaf26 leaf27 s0 s0b s1 s1b q6 vdd vss gate_former_mux4
xq7 leaf28 leaf29 leaf30 leaf31 s0 s0b s1 s1b q7 vdd vss gate_former_mux4

* last three levels, wider to keep the edge
xr0 q0 q1 s2 s2b r0 vdd vss gate_former_mux2 w=0.6u
xr1 q2 q3 s2 s2b r1 vdd vss gate_former_mux2 w=0.6u
xr2 q4 q5 s2 s2b r2 vdd vss gate_former_mux2 w=0.6u
xr3 q6 q7 s2 s2b r3 vdd vss gate_former_mux2 w=0.6u
xu0 r0 r1 s3 s3b u0 vdd vss gate_former_mux2 w=0.8u
xu1 r2 r3 s3 s3b u1 vdd vss gate_former_mux2 w=0.8u
xv0 u0 u1 s4 s4b v vdd vss gate_former_mux2 w=1u
xwr0 r0 vss cparasitic c=3f
xwr1 r1 vss cparasitic c=3f
xwr2 r2 vss cparasitic c=3f
xwr3 r3 vss cparasitic c=3f
xwu0 u0 vss cparasitic c=4f
xwu1 u1 vss cparasitic c=4f
xwv v vss cparasitic c=3f
xbuf v y vdd vss gate_former_inv wn=0.8u wp=1.6u
.ends gate_former_mux32

.subckt gate_former tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
+ tap31 osel0 osel1 osel2 osel3 osel4 csel0 csel1 csel2 csel3 csel4 gate vdd vss

* receivers. Every open leaf falls and every close leaf rises at its tap's event, so an even tap's
* inverter side feeds the open mux and an odd tap's the close mux
xrx0 tap0 open0 close0 open_off0 close_off0 vdd vss gate_former_receiver
xrx1 tap1 close1 open1 close_off0 open_off0 vdd vss gate_former_receiver
xrx2 tap2 open2 close2 open_off0 close_off0 vdd vss gate_former_receiver
xrx3 tap3 close3 open3 close_off0 open_off0 vdd vss gate_former_receiver
xrx4 tap4 open4 close4 open_off1 close_off1 vdd vss gate_former_receiver
xrx5 tap5 close5 open5 close_off1 open_off1 vdd vss gate_former_receiver
xrx6 tap6 open6 close6 open_off1 close_off1 vdd vss gate_former_receiver
xrx7 tap7 close7 open7 close_off1 open_off1 vdd vss gate_former_receiver
xrx8 tap8 open8 close8 open_off2 close_off2 vdd vss gate_former_receiver
xrx9 tap9 close9 open9 close_off2 open_off2 vdd vss gate_former_receiver
xrx10 tap10 open10 close10 open_off2 close_off2 vdd vss gate_former_receiver
xrx11 tap11 close11 open11 close_off2 open_off2 vdd vss gate_former_receiver
xrx12 tap12 open12 close12 open_off3 close_off3 vdd vss gate_former_receiver
xrx13 tap13 close13 open13 close_off3 open_off3 vdd vss gate_former_receiver
xrx14 tap14 open14 close14 open_off3 close_off3 vdd vss gate_former_receiver
xrx15 tap15 close15 open15 close_off3 open_off3 vdd vss gate_former_receiver
xrx16 tap16 open16 close16 open_off4 close_off4 vdd vss gate_former_receiver
xrx17 tap17 close17 open17 close_off4 open_off4 vdd vss gate_former_receiver
xrx18 tap18 open18 close18 open_off4 close_off4 vdd vss gate_former_receiver
xrx19 tap19 close19 open19 close_off4 open_off4 vdd vss gate_former_receiver
xrx20 tap20 open20 close20 open_off5 close_off5 vdd vss gate_former_receiver
xrx21 tap21 close21 open21 close_off5 open_off5 vdd vss gate_former_receiver
xrx22 tap22 open22 close22 open_off5 close_off5 vdd vss gate_former_receiver
xrx23 tap23 close23 open23 close_off5 open_off5 vdd vss gate_former_receiver
xrx24 tap24 open24 close24 open_off6 close_off6 vdd vss gate_former_receiver
xrx25 tap25 close25 open25 close_off6 open_off6 vdd vss gate_former_receiver
xrx26 tap26 open26 close26 open_off6 close_off6 vdd vss gate_former_receiver
xrx27 tap27 close27 open27 close_off6 open_off6 vdd vss gate_former_receiver
xrx28 tap28 open28 close28 open_off7 close_off7 vdd vss gate_former_receiver
xrx29 tap29 close29 open29 close_off7 open_off7 vdd vss gate_former_receiver
xrx30 tap30 open30 close30 open_off7 close_off7 vdd vss gate_former_receiver
xrx31 tap31 close31 open31 close_off7 open_off7 vdd vss gate_former_receiver

* block decoders. Each mux holds its leaves outside the selected block of four low, to save their
* switching. A select step that changes the block must fall after the old tap's edge has left the
* mux and while the old and the new leaf are both low, since the mux output otherwise takes the new
* block's held level at once or pulses
xdo osel2 osel3 osel4 open_off0 open_off1 open_off2 open_off3 open_off4 open_off5 open_off6
+ open_off7 vdd vss gate_former_decode
xdc csel2 csel3 csel4 close_off0 close_off1 close_off2 close_off3 close_off4 close_off5 close_off6
+ close_off7 vdd vss gate_former_decode

* open and close muxes
xmo open0 open1 open2 open3 open4 open5 open6 open7 open8 open9 open10 open11 open12 open13 open14
+ open15 open16 open17 open18 open19 open20 open21 open22 open23 open24 open25 open26 open27 open28
+ open29 open30 open31 osel0 osel1 osel2 osel3 osel4 opened_n vdd vss gate_former_mux32
xmc close0 close1 close2 close3 close4 close5 close6 close7 close8 close9 close10 close11 close12
+ close13 close14 close15 close16 close17 close18 close19 close20 close21 close22 close23 close24
+ close25 close26 close27 close28 close29 close30 close31 csel0 csel1 csel2 csel3 csel4 closed vdd
+ vss gate_former_mux32

* detector input copies
xdi0 tap0 vdd vss gate_former_detector_input
xdi1 tap1 vdd vss gate_former_detector_input
xdi2 tap2 vdd vss gate_former_detector_input
xdi3 tap3 vdd vss gate_former_detector_input
xdi4 tap4 vdd vss gate_former_detector_input
xdi5 tap5 vdd vss gate_former_detector_input
xdi6 tap6 vdd vss gate_former_detector_input
xdi7 tap7 vdd vss gate_former_detector_input
xdi8 tap8 vdd vss gate_former_detector_input
xdi9 tap9 vdd vss gate_former_detector_input
xdi10 tap10 vdd vss gate_former_detector_input
xdi11 tap11 vdd vss gate_former_detector_input
xdi12 tap12 vdd vss gate_former_detector_input
xdi13 tap13 vdd vss gate_former_detector_input
xdi14 tap14 vdd vss gate_former_detector_input
xdi15 tap15 vdd vss gate_former_detector_input
xdi16 tap16 vdd vss gate_former_detector_input
xdi17 tap17 vdd vss gate_former_detector_input
xdi18 tap18 vdd vss gate_former_detector_input
xdi19 tap19 vdd vss gate_former_detector_input
xdi20 tap20 vdd vss gate_former_detector_input
xdi21 tap21 vdd vss gate_former_detector_input
xdi22 tap22 vdd vss gate_former_detector_input
xdi23 tap23 vdd vss gate_former_detector_input
xdi24 tap24 vdd vss gate_former_detector_input
xdi25 tap25 vdd vss gate_former_detector_input
xdi26 tap26 vdd vss gate_former_detector_input
xdi27 tap27 vdd vss gate_former_detector_input
xdi28 tap28 vdd vss gate_former_detector_input
xdi29 tap29 vdd vss gate_former_detector_input
xdi30 tap30 vdd vss gate_former_detector_input
xdi31 tap31 vdd vss gate_former_detector_input

* gate = opened and not closed, as a NOR of the two
xnp1 pmid opened_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xnp2 gate_p closed pmid vdd sg13_lv_pmos w=2u l=0.13u ng=2
xnn1 gate_p opened_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnn2 gate_p closed vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xwg gate_p vss cparasitic c=2f
xd1 gate_p gate_n vdd vss gate_former_inv wn=0.8u wp=1.6u
xd2 gate_n gate vdd vss gate_former_inv wn=2u wp=4u
xwo gate vss cparasitic c=5f
.ends gate_former
