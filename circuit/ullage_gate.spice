.subckt ullage_gate ref_clk iref code0 code1 code2 code3 code4 code5 code6 fine done arm disarm op en clear
+ osel0 osel1 osel2 osel3 osel4 csel0 csel1 csel2 csel3 csel4 clr early count spad vdd vddh vss

* zero-volt supply monitors, one a block, so that a bench can read the power of each
vsupply_dac vdd vdd_dac 0
vsupply_line vdd vdd_line 0
vsupply_detector vdd vdd_detector 0
vsupply_gate vdd vdd_gate 0
vsupply_front vdd vdd_front 0
vsupply_buffers vdd vdd_buffers 0

* reference into the core
xrefbuf ref ref_clk vdd_buffers vss sg13g2_buf_4
xrefinv refb ref_clk vdd_buffers vss sg13g2_inv_4
xwref ref vss cparasitic c=10f
xwrefb refb vss cparasitic c=8f

* logic outputs through kit buffers
xbcode0 code0_b code0 vdd_buffers vss sg13g2_buf_2
xbcode1 code1_b code1 vdd_buffers vss sg13g2_buf_2
xbcode2 code2_b code2 vdd_buffers vss sg13g2_buf_2
xbcode3 code3_b code3 vdd_buffers vss sg13g2_buf_2
xbcode4 code4_b code4 vdd_buffers vss sg13g2_buf_2
xbcode5 code5_b code5 vdd_buffers vss sg13g2_buf_2
xbcode6 code6_b code6 vdd_buffers vss sg13g2_buf_2
xbfine fine_b fine vdd_buffers vss sg13g2_buf_2
xbdone done_b done vdd_buffers vss sg13g2_buf_2
xbarm arm_b arm vdd_buffers vss sg13g2_buf_2
xbdisarm disarm_b disarm vdd_buffers vss sg13g2_buf_2
xbop op_b op vdd_buffers vss sg13g2_buf_2
xben en_b en vdd_buffers vss sg13g2_buf_2
xbclear clear_b clear vdd_buffers vss sg13g2_buf_2

* bias
xdac iref code0_b code1_b code2_b code3_b code4_b code5_b code6_b fine_b done_b vbn vbp vdd_dac vss starve_dac
xwvbn vbn vss cparasitic c=20f
xwvbp vbp vss cparasitic c=20f

* line and detector
xline ref refb ref refb arm_b disarm_b op_b en_b clear_b vbn vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 rclk vdd_line vss delay_line
xdet rclk tap32 en_b clear_b early vdd_detector vss phase_detector

* tap routes to the muxes
xwtap0 tap0 vss cparasitic c=4f
xwtap1 tap1 vss cparasitic c=4f
xwtap2 tap2 vss cparasitic c=4f
xwtap3 tap3 vss cparasitic c=4f
xwtap4 tap4 vss cparasitic c=4f
xwtap5 tap5 vss cparasitic c=4f
xwtap6 tap6 vss cparasitic c=4f
xwtap7 tap7 vss cparasitic c=4f
xwtap8 tap8 vss cparasitic c=4f
xwtap9 tap9 vss cparasitic c=4f
xwtap10 tap10 vss cparasitic c=4f
xwtap11 tap11 vss cparasitic c=4f
xwtap12 tap12 vss cparasitic c=4f
xwtap13 tap13 vss cparasitic c=4f
xwtap14 tap14 vss cparasitic c=4f
xwtap15 tap15 vss cparasitic c=4f
xwtap16 tap16 vss cparasitic c=4f
xwtap17 tap17 vss cparasitic c=4f
xwtap18 tap18 vss cparasitic c=4f
xwtap19 tap19 vss cparasitic c=4f
xwtap20 tap20 vss cparasitic c=4f
xwtap21 tap21 vss cparasitic c=4f
xwtap22 tap22 vss cparasitic c=4f
xwtap23 tap23 vss cparasitic c=4f
xwtap24 tap24 vss cparasitic c=4f
xwtap25 tap25 vss cparasitic c=4f
xwtap26 tap26 vss cparasitic c=4f
xwtap27 tap27 vss cparasitic c=4f
xwtap28 tap28 vss cparasitic c=4f
xwtap29 tap29 vss cparasitic c=4f
xwtap30 tap30 vss cparasitic c=4f
xwtap31 tap31 vss cparasitic c=4f

* rclk and tap 32 reach the detector over routes of one length, and each carries a receiver of the
* gate former with its leaves held low, so that both load their tap buffers as tap 0 does; with the
* detector's own 0.94 fF the routes make up tap 0's 4 fF
xrclk_receiver rclk rclk_leaf_b rclk_leaf_t vdd_gate vdd_gate vdd_gate vss gate_former_receiver
xtap32_receiver tap32 tap32_leaf_b tap32_leaf_t vdd_gate vdd_gate vdd_gate vss gate_former_receiver
xwrclk rclk vss cparasitic c=3.06f
xwtap32 tap32 vss cparasitic c=3.06f

* gate and front end
xgate tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ osel0 osel1 osel2 osel3 osel4 csel0 csel1 csel2 csel3 csel4 gate vdd_gate vss gate_former
xwgate gate vss cparasitic c=15f
xfront gate clr spad count vdd_front vddh vss spad_frontend
.ends ullage_gate
