* gate former: two 32:1 tap muxes, polarity correction and the pulse former

.subckt gate_former_inv a y vdd vss wn=0.5u wp=1u
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends gate_former_inv

* tap receiver: one a tap and mux, so that no select changes the load on a tap buffer
.subckt gate_former_receiver tap y vdd vss
xmp y tap vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmn y tap vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends gate_former_receiver

* the tap-side pair of the phase detector's enable gate as a gate load, so that every tap
* carries the input that tap 32 and the detector's replica of tap 0 carry
.subckt gate_former_detector_input tap vdd vss
xmp vdd tap vdd vdd sg13_lv_pmos w=0.4u l=0.26u ng=1
xmn vss tap vss vss sg13_lv_nmos w=0.4u l=0.26u ng=1
.ends gate_former_detector_input

* transmission gate, conducting while s is high
.subckt gate_former_tg a s sb y vdd vss w=0.3u
xmn a s y vss sg13_lv_nmos w={w} l=0.13u ng=1
xmp a sb y vdd sg13_lv_pmos w={w} l=0.13u ng=1
.ends gate_former_tg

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

* 32:1 mux behind one receiver a tap, the same five gates on every path; y carries the
* inverted tap polarity
.subckt gate_former_mux32 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31 sel0 sel1 sel2 sel3 sel4 y vdd vss

* receivers
xrx0 tap0 leaf0 vdd vss gate_former_receiver
xrx1 tap1 leaf1 vdd vss gate_former_receiver
xrx2 tap2 leaf2 vdd vss gate_former_receiver
xrx3 tap3 leaf3 vdd vss gate_former_receiver
xrx4 tap4 leaf4 vdd vss gate_former_receiver
xrx5 tap5 leaf5 vdd vss gate_former_receiver
xrx6 tap6 leaf6 vdd vss gate_former_receiver
xrx7 tap7 leaf7 vdd vss gate_former_receiver
xrx8 tap8 leaf8 vdd vss gate_former_receiver
xrx9 tap9 leaf9 vdd vss gate_former_receiver
xrx10 tap10 leaf10 vdd vss gate_former_receiver
xrx11 tap11 leaf11 vdd vss gate_former_receiver
xrx12 tap12 leaf12 vdd vss gate_former_receiver
xrx13 tap13 leaf13 vdd vss gate_former_receiver
xrx14 tap14 leaf14 vdd vss gate_former_receiver
xrx15 tap15 leaf15 vdd vss gate_former_receiver
xrx16 tap16 leaf16 vdd vss gate_former_receiver
xrx17 tap17 leaf17 vdd vss gate_former_receiver
xrx18 tap18 leaf18 vdd vss gate_former_receiver
xrx19 tap19 leaf19 vdd vss gate_former_receiver
xrx20 tap20 leaf20 vdd vss gate_former_receiver
xrx21 tap21 leaf21 vdd vss gate_former_receiver
xrx22 tap22 leaf22 vdd vss gate_former_receiver
xrx23 tap23 leaf23 vdd vss gate_former_receiver
xrx24 tap24 leaf24 vdd vss gate_former_receiver
xrx25 tap25 leaf25 vdd vss gate_former_receiver
xrx26 tap26 leaf26 vdd vss gate_former_receiver
xrx27 tap27 leaf27 vdd vss gate_former_receiver
xrx28 tap28 leaf28 vdd vss gate_former_receiver
xrx29 tap29 leaf29 vdd vss gate_former_receiver
xrx30 tap30 leaf30 vdd vss gate_former_receiver
xrx31 tap31 leaf31 vdd vss gate_former_receiver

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

* polarity correction, out = flip ? y : not y; the inverting side goes through an
* always-on transmission gate so both sides carry two gates of delay
.subckt gate_former_polarity y flip out vdd vss
xf flip flipb vdd vss gate_former_inv
xon y vdd vss yt vdd vss gate_former_tg w=0.8u
xi0 yt yn vdd vss gate_former_inv wn=0.8u wp=1.6u
xi1 y yb vdd vss gate_former_inv wn=0.8u wp=1.6u
xi2 yb yp vdd vss gate_former_inv wn=0.8u wp=1.6u
xsel yn yp flip flipb out vdd vss gate_former_mux2 w=1u
xw out vss cparasitic c=2f
.ends gate_former_polarity

.subckt gate_former tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ osel0 osel1 osel2 osel3 osel4 csel0 csel1 csel2 csel3 csel4 gate vdd vss

* open and close muxes
xmo tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17
+ tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ osel0 osel1 osel2 osel3 osel4 open_mux vdd vss gate_former_mux32
xmc tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17
+ tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ csel0 csel1 csel2 csel3 csel4 close_mux vdd vss gate_former_mux32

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

* the open side falls and the close side rises at its tap's event
xosb osel0 oflip vdd vss gate_former_inv
xopol open_mux oflip opened_n vdd vss gate_former_polarity
xcpol close_mux csel0 closed vdd vss gate_former_polarity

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
