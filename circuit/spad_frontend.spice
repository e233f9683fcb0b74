.subckt spad_frontend gate clr spad count vdd vddh vss

* gate split
xn_gb gate_b gate vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xp_gb gate_b gate vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
xn_gd gate_d gate_b vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xp_gd gate_d gate_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4

* opening and closing edges, each the rising edge of its own input
xopen gate_d gate_b open_pulse_b open_level vddh vss spad_frontend_edge
xclose gate_b gate_d close_pulse_b close_level vddh vss spad_frontend_edge

* recharge driver
xr1 recharge open_pulse_b vddh vss spad_frontend_inv wn=4u wp=8u ng=2

* window close, one gate ahead of the disarm gate
xc1 window_close close_pulse_b vddh vss spad_frontend_inv wn=4u wp=8u ng=2
xp_cload vddh close_pulse_b vddh vddh sg13_hv_pmos w=12u l=0.45u ng=4

* disarm latch on the pmos gate, set by the closing and cleared by the recharge pulse
* the gate levels hold it between edges so that it has a defined start
xn_dset disarm_gate window_close vss vss sg13_hv_nmos w=12u l=0.45u ng=4
xp_dclr disarm_gate open_pulse_b vddh vddh sg13_hv_pmos w=12u l=0.45u ng=4
xn_dlvl disarm_gate close_level vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xn_alvl disarm_keep open_level vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xn_olvl vss open_level vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xk1 disarm_keep disarm_gate vddh vss spad_frontend_inv wn=0.5u wp=0.5u ng=1
xn_k2 disarm_gate disarm_keep vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xp_k2 disarm_gate disarm_keep vddh vddh sg13_hv_pmos w=2u l=0.45u ng=1
xw_pg disarm_gate vss cparasitic c=5f

* anode drivers and quench
xm_rch spad recharge vss vss sg13_hv_nmos w=16u l=0.45u ng=4
xm_dis spad disarm_gate vddh vddh sg13_hv_pmos w=32u l=0.45u ng=8
xr_q spad vss vss rhigh w=0.5u l=13.5u b=4
xw_spad spad vss cparasitic c=20f

* pass gate bias, one hv diode above vdd fed from vddh
* the diode returns its few microamperes into vdd, so the core side never rises above vdd
xr_b vddh pass_bias vss rhigh w=0.5u l=17u b=9
xd_b pass_bias pass_bias vdd vss sg13_hv_nmos w=4u l=0.45u ng=1
xc_b pass_bias vss cap_cmim w=10u l=10u

* anode read, low threshold
xm_pass spad pass_bias sense vss sg13_hv_nmos w=2u l=0.45u ng=1
xw_sense sense vss cparasitic c=2f
xn_sink sense vdd vss vss sg13_lv_nmos w=0.3u l=6u ng=1
xn_lo anode_low sense vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp_lo anode_low sense vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn_hi anode_high anode_low vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp_hi anode_high anode_low vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* listen latch, set by a low anode, reset by the closing edge
xn_lset listen_b anode_low vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xn_lrst listen window_close vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xn_llvl listen disarm_keep vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xn_lk1 listen listen_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp_lk1 listen listen_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn_lk2 listen_b listen vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xp_lk2 listen_b listen vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1

* count latch
xn_cs1 count_b listen count_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xn_cs2 count_mid anode_high vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xn_clr counted clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xn_ck1 counted count_b vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xp_ck1 counted count_b vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
xn_ck2 count_b counted vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xp_ck2 count_b counted vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1

* read buffer
xn_co count count_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp_co count count_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends spad_frontend

.subckt spad_frontend_edge in in_b pulse_b level vddh vss
xn_in fall in vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xn_inb level in_b vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xp_fall fall level vddh vddh sg13_hv_pmos w=1u l=0.45u ng=1
xp_level level fall vddh vddh sg13_hv_pmos w=1u l=0.45u ng=1
xrise rise fall vddh vss spad_frontend_inv wn=2u wp=4u ng=1
xd1 delay rise vddh vss spad_frontend_inv wn=1u wp=2u ng=1
xw_d delay vss cparasitic c=4f
xn_p1 pulse_b rise pulse_mid vss sg13_hv_nmos w=6u l=0.45u ng=2
xn_p2 pulse_mid delay vss vss sg13_hv_nmos w=6u l=0.45u ng=2
xp_p1 pulse_b rise vddh vddh sg13_hv_pmos w=4u l=0.45u ng=1
xp_p2 pulse_b delay vddh vddh sg13_hv_pmos w=4u l=0.45u ng=1
.ends spad_frontend_edge

.subckt spad_frontend_inv out in vddh vss wn=1u wp=2u ng=1
xn out in vss vss sg13_hv_nmos w={wn} l=0.45u ng={ng}
xp out in vddh vddh sg13_hv_pmos w={wp} l=0.45u ng={ng}
.ends spad_frontend_inv
