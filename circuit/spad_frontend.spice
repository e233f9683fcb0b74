.subckt spad_frontend gate clr spad count vdd vddh vss

* gate split
xn_gb gate_b gate vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xp_gb gate_b gate vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
xn_gd gate_d gate_b vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xp_gd gate_d gate_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4

* edge pulses on the core side
* each level shifter sees one short pulse a period, so it recovers long before its next edge
* whatever the gate width. the delay must stay below the shortest gate.
xdl1 late1 gate_d vdd vss spad_frontend_delay
xdl2 late2 late1 vdd vss spad_frontend_delay
xdl3 late3 late2 vdd vss spad_frontend_delay
xdl4 late4 late3 vdd vss spad_frontend_delay
xopen_nand open_in_b gate_d late3 vdd vss spad_frontend_nand
xopen_inv open_in open_in_b vdd vss spad_frontend_driver
xclose_nand close_in_b gate_b late4 vdd vss spad_frontend_nand
xclose_inv close_in close_in_b vdd vss spad_frontend_driver

* opening and closing edges, each the rising edge of its own pulse
xopen open_in open_in_b open_pulse_b pass_bias vdd vddh vss spad_frontend_edge
xclose close_in close_in_b close_pulse_b pass_bias vdd vddh vss spad_frontend_edge

* gate level for the disarm latch holders
* idle_level rises through a weak pmos so that xn_dlvl waits for the hv closing edge at the slow
* corners, yet still fixes the disarmed state at the operating point
xn_il idle_source gate_d vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xc_il idle_level pass_bias idle_source vss sg13_hv_nmos w=1u l=0.45u ng=1
xs_il idle_source vdd vss vss sg13_lv_nmos w=0.3u l=8u ng=1
xn_gl gate_level_source gate_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xc_gl gate_level pass_bias gate_level_source vss sg13_hv_nmos w=1u l=0.45u ng=1
xs_gl gate_level_source vdd vss vss sg13_lv_nmos w=0.3u l=4u ng=1
xp_il idle_level gate_level vddh vddh sg13_hv_pmos w=0.3u l=1u ng=1
xp_gl gate_level idle_level vddh vddh sg13_hv_pmos w=0.5u l=0.45u ng=1

* recharge and disarm set drivers
xr1 recharge open_pulse_b vddh vss spad_frontend_inv wn=5u wp=10u ng=2
xc1 window_close close_pulse_b vddh vss spad_frontend_inv wn=5u wp=10u ng=2

* disarm latch on the pmos gate, set by the closing pulse and cleared by the opening pulse
* the low threshold of xk1 lets the keeper finish the release once the pulse has lifted the
* gate about 1 V, against the miller charge of the falling anode
xn_dset disarm_gate window_close vss vss sg13_hv_nmos w=24u l=0.45u ng=6
xp_dclr disarm_gate open_pulse_b vddh vddh sg13_hv_pmos w=16u l=0.45u ng=4
xp_cload vddh close_pulse_b vddh vddh sg13_hv_pmos w=16u l=0.45u ng=4
xn_dlvl disarm_gate idle_level vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xn_alvl disarm_keep gate_level vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xk1 disarm_keep disarm_gate vddh vss spad_frontend_inv wn=3u wp=1u ng=2
xn_k2 disarm_gate disarm_keep vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xp_k2 disarm_gate disarm_keep vddh vddh sg13_hv_pmos w=2u l=0.45u ng=1
xw_pg disarm_gate vss cparasitic c=5f

* window end, high threshold so that it follows the first fall of the disarm gate
xend window_end disarm_gate vddh vss spad_frontend_inv wn=0.5u wp=3u ng=1

* anode drivers and quench
xm_rch spad recharge vss vss sg13_hv_nmos w=16u l=0.45u ng=4
xm_dis spad disarm_gate vddh vddh sg13_hv_pmos w=40u l=0.45u ng=10
xr_q spad vss vss rhigh w=0.5u l=13.5u b=4
xw_spad spad vss cparasitic c=20f

* pass gate and cascode bias, one hv diode above vdd fed from vddh
* the read node then settles near vdd at every corner. the diode returns about 3 uA into vdd.
xr_b vddh pass_bias vss rhigh w=0.5u l=17u b=9
xd_b pass_bias pass_bias vdd vss sg13_hv_nmos w=4u l=0.45u ng=1
xc_b pass_bias vss cap_cmim w=10u l=10u

* anode read, low threshold
xm_pass spad pass_bias sense vss sg13_hv_nmos w=4u l=0.45u ng=2
xw_sense sense vss cparasitic c=2f
xn_sink sense vdd vss vss sg13_lv_nmos w=0.3u l=6u ng=1
xn_lo anode_low sense vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xp_lo anode_low sense vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1

* listen latch, set by a low anode
* reset as the disarm gate starts to fall. a photon 200 ps before the closing reaches the read
* threshold about 130 ps ahead of the disarm ramp, and the reset lands between the two.
xn_lset listen_b anode_low vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xn_lrst listen window_end vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xn_lk1 listen listen_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp_lk1 listen listen_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn_lk2 listen_b listen vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xp_lk2 listen_b listen vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1

* count latch, set straight from the read node to save two gates of read delay
xn_cs1 count_b listen count_mid vss sg13_lv_nmos w=10u l=0.13u ng=2
xn_cs2 count_mid sense vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xn_clr counted clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xn_ck1 counted count_b vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xp_ck1 counted count_b vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
xn_ck2 count_b counted vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xp_ck2 count_b counted vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1

* read buffer
xn_co count count_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp_co count count_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends spad_frontend

* level shifter with lv inputs under hv cascodes, then a one-shot
* the cascode gates sit one hv threshold above vdd. a weak sink on each cascode source holds an
* off lv drain near vdd, where leakage alone would let it float about 0.5 V above.
.subckt spad_frontend_edge in in_b pulse_b bias vdd vddh vss
xn_in fall_source in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xc_in fall bias fall_source vss sg13_hv_nmos w=6u l=0.45u ng=2
xs_in fall_source vdd vss vss sg13_lv_nmos w=0.3u l=4u ng=1
xn_inb level_source in_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xc_inb level bias level_source vss sg13_hv_nmos w=6u l=0.45u ng=2
xs_inb level_source vdd vss vss sg13_lv_nmos w=0.3u l=4u ng=1
xp_fall fall level vddh vddh sg13_hv_pmos w=1u l=0.45u ng=1
xp_level level fall vddh vddh sg13_hv_pmos w=1u l=0.45u ng=1
xrise rise fall vddh vss spad_frontend_inv wn=3u wp=6u ng=1
xdelay delay rise vddh vss spad_frontend_inv wn=2u wp=4u ng=1
xw_d delay vss cparasitic c=6f
xn_p1 pulse_b rise pulse_mid vss sg13_hv_nmos w=10u l=0.45u ng=2
xn_p2 pulse_mid delay vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xp_p1 pulse_b rise vddh vddh sg13_hv_pmos w=10u l=0.45u ng=2
xp_p2 pulse_b delay vddh vddh sg13_hv_pmos w=10u l=0.45u ng=2
.ends spad_frontend_edge

.subckt spad_frontend_inv out in vddh vss wn=1u wp=2u ng=1
xn out in vss vss sg13_hv_nmos w={wn} l=0.45u ng={ng}
xp out in vddh vddh sg13_hv_pmos w={wp} l=0.45u ng={ng}
.ends spad_frontend_inv

.subckt spad_frontend_delay out in vdd vss
xn out in vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1
xp out in vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1
.ends spad_frontend_delay

.subckt spad_frontend_nand out a b vdd vss
xn1 out a mid vss sg13_lv_nmos w=2u l=0.13u ng=1
xn2 mid b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp1 out a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp2 out b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends spad_frontend_nand

.subckt spad_frontend_driver out in vdd vss
xn out in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp out in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
.ends spad_frontend_driver
