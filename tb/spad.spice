* bench spad: cathode held by the bench at v_bd + v_ex, photon is a bench trigger (1 V pulse)
.subckt spad_model cathode anode photon vss v_bd=20 r_av=1k i_latch=100u c_j=100f

* junction
c_j cathode anode {c_j}

* avalanche state on a capacitor, 0 idle and 1 avalanching. A photon sets it only while the excess
* bias is positive; the avalanche holds itself while its current exceeds the latching current and
* dies below it. Smooth steps stand in for a switch with hysteresis, whose jumps stall the solver.
c_state state vss 1p
r_state state vss 1g
b_state vss state i = 0.1*(1 - v(state))*(v(photon)*0.5*(1 + tanh((v(cathode,anode) - v_bd)/0.02))
+ + 0.5*(1 + tanh((v(state)*v(excess)/r_av - i_latch)/(0.1*i_latch))))
+ - 0.01*v(state)*0.5*(1 + tanh((i_latch - v(state)*v(excess)/r_av)/(0.1*i_latch)))

* avalanche current through the avalanche resistance, from the positive part of the excess bias
b_excess excess vss v = 0.5*(v(cathode,anode) - v_bd + sqrt((v(cathode,anode) - v_bd)**2 + 1e-4))
b_avalanche cathode anode i = v(state)*v(excess)/r_av
.ends spad_model
