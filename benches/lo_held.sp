.subckt lo_held vdd vss vlo lo_on lo_off1 lo_off2 lo_off3 swing=0.46 held=1

* One lo state held at the running chain's gate levels about v_lo. The running
* gate swing is swing * vdd, and a quarter of it on against three quarters off
* draws no net current from v_lo through the gate bias resistors. Each level
* reaches its gate through 1 mohm while held and 1 tohm while the lo runs.
bon on vss v=v(vlo) + 0.75 * {swing} * v(vdd)
boff1 off1 vss v=v(vlo) - 0.25 * {swing} * v(vdd)
boff2 off2 vss v=v(vlo) - 0.25 * {swing} * v(vdd)
boff3 off3 vss v=v(vlo) - 0.25 * {swing} * v(vdd)
rheld_on on lo_on {held ? 1m : 1e12}
rheld_off1 off1 lo_off1 {held ? 1m : 1e12}
rheld_off2 off2 lo_off2 {held ? 1m : 1e12}
rheld_off3 off3 lo_off3 {held ? 1m : 1e12}
.ends

.subckt lo_running vddlo vss lo_ip lo_qp lo_in lo_qn held=0

* The bench's lo driver, connected through 1 ohm while held is 0 (1 mohm stalls the
* solver at the coupling capacitor at the fast corner). A deck runs it for 20 ns
* first and holds the swing that it measures at the gates, because the swing
* moves with the corner (0.50 of vdd at tt, 0.55 at slow, 0.54 at slow_hot and 0.45 at fast).
xlo vddlo vss run_ip run_qp run_in run_qn lo_driver start={held ? 1 : 1n}
rrun_ip run_ip lo_ip {held ? 1e12 : 1}
rrun_qp run_qp lo_qp {held ? 1e12 : 1}
rrun_in run_in lo_in {held ? 1e12 : 1}
rrun_qn run_qn lo_qn {held ? 1e12 : 1}
.ends
