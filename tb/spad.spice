* bench spad: cathode held by the bench at v_bd + v_ex, photon is a bench trigger (1 V pulse)
.subckt spad_model cathode anode photon vss v_bd=20 r_av=1k i_latch=100u c_j=100f

* junction
c_j cathode anode {c_j}

* avalanche branch
v_bd cathode breakdown dc {v_bd}
r_av breakdown avalanche {r_av}
s_av avalanche current_sense trigger vss spad_model_switch
v_sense current_sense anode dc 0

* trigger: a photon turns the branch on only while the excess bias is positive, and the branch
* turns itself off once its current falls below the latching current
h_hold trigger photon_kick v_sense {1/i_latch}
b_kick photon_kick vss v = 10*v(photon)*u(v(cathode,anode)-v_bd)
.model spad_model_switch sw vt=3 vh=2 ron=1 roff=1e12
.ends spad_model
