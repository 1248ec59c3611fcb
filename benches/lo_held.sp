.subckt lo_held vdd vss vlo lo_on lo_off1 lo_off2 lo_off3 swing=0.52

* One lo state held at the running chain's gate levels about v_lo. The running
* gate swing is swing * vdd, and a quarter of it on against three quarters off
* draws no net current from v_lo through the gate bias resistors.
bon lo_on vss v=v(vlo) + 0.75 * {swing} * v(vdd)
boff1 lo_off1 vss v=v(vlo) - 0.25 * {swing} * v(vdd)
boff2 lo_off2 vss v=v(vlo) - 0.25 * {swing} * v(vdd)
boff3 lo_off3 vss v=v(vlo) - 0.25 * {swing} * v(vdd)
.ends
