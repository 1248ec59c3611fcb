.subckt lo_driver vddlo vss lo_ip lo_qp lo_in lo_qn flo=2.43e9 duty=0.288 edge=40p q_width=0 q_skew=0 cap_w=19u cap_l=19u shunt_w=17u shunt_l=17u start=1n

* 25 % phases from the soc's pulse generator, each low while its phase is on
* each phase is the product of two tanh edges of the lo phase, so the source has no breakpoints
* and the solver never drops to first order at a corner. q_width widens and q_skew delays
* both q pulses, for the lo input requirement runs. duty is above 25 % because the buffer
* shortens each pulse by about 15 ps. The lo stays idle, every gate low, until about
* 1 ns before start, and then swells to its full level by start. One phase is always
* partly on, so a hard start would be a step that the solver can fail on. start is 1 ns
* unless a bench idles the lo for longer, so that every run begins from the idle lo and
* the four gate biases settle alike; an lo already running at t = 0 left the ip gate 3/4
* of a swing off its bias and the others 1/4, an i offset that decays over about 50 ns.
.param sharp={0.3501409 / (flo * edge)} halfi={3.141592653589793 * duty} halfq={3.141592653589793 * (duty + q_width * flo)}
bip pip vss v=v(vddlo, vss) * (1 - 0.125 * (1 + tanh((time - {start}) / 1e-10 + 6)) * (1 + tanh({sharp} * sin(2 * pi * {flo} * time + {halfi}))) * (1 + tanh({sharp} * sin({halfi} - 2 * pi * {flo} * time))))
bqp pqp vss v=v(vddlo, vss) * (1 - 0.125 * (1 + tanh((time - {start}) / 1e-10 + 6)) * (1 + tanh({sharp} * sin(2 * pi * {flo} * (time - {q_skew}) - pi / 2 + {halfq}))) * (1 + tanh({sharp} * sin({halfq} - 2 * pi * {flo} * (time - {q_skew}) + pi / 2))))
bin pin vss v=v(vddlo, vss) * (1 - 0.125 * (1 + tanh((time - {start}) / 1e-10 + 6)) * (1 + tanh({sharp} * sin(2 * pi * {flo} * time - pi + {halfi}))) * (1 + tanh({sharp} * sin({halfi} - 2 * pi * {flo} * time + pi))))
bqn pqn vss v=v(vddlo, vss) * (1 - 0.125 * (1 + tanh((time - {start}) / 1e-10 + 6)) * (1 + tanh({sharp} * sin(2 * pi * {flo} * (time - {q_skew}) - 3 * pi / 2 + {halfq}))) * (1 + tanh({sharp} * sin({halfq} - 2 * pi * {flo} * (time - {q_skew}) + 3 * pi / 2))))

* buffer
* One inverter, so each pulse edge passes one pmos. The pmos is long because the kit's 2 nm
* length sigma moves its drive by 0.55 % at l = 0.26 um against 1.7 to 2.2 % at 0.13 um.
xaip dip pip vddlo vddlo sg13_lv_pmos w=200u l=0.26u ng=50    $ pulse start, 20 to 25 ps into the coupling at slow_hot
xbip dip pip vss vss sg13_lv_nmos w=96u l=0.13u ng=24         $ pulse end
xaqp dqp pqp vddlo vddlo sg13_lv_pmos w=200u l=0.26u ng=50
xbqp dqp pqp vss vss sg13_lv_nmos w=96u l=0.13u ng=24
xain din pin vddlo vddlo sg13_lv_pmos w=200u l=0.26u ng=50
xbin din pin vss vss sg13_lv_nmos w=96u l=0.13u ng=24
xaqn dqn pqn vddlo vddlo sg13_lv_pmos w=200u l=0.26u ng=50
xbqn dqn pqn vss vss sg13_lv_nmos w=96u l=0.13u ng=24

* coupling and shunt
* The switch gate's capacitance grows with the overdrive and the process, and the cmim follows
* the cap corner, so the coupling alone gave 0.42 to 0.55 of vddlo over the corners. The shunt
* cmim at each pin follows the coupling cap and holds the swing within 10 % of its tt fraction.
xsip dip lo_ip cap_cmim w={cap_w} l={cap_l}
xsqp dqp lo_qp cap_cmim w={cap_w} l={cap_l}
xsin din lo_in cap_cmim w={cap_w} l={cap_l}
xsqn dqn lo_qn cap_cmim w={cap_w} l={cap_l}
xhip lo_ip vss cap_cmim w={shunt_w} l={shunt_l}
xhqp lo_qp vss cap_cmim w={shunt_w} l={shunt_l}
xhin lo_in vss cap_cmim w={shunt_w} l={shunt_l}
xhqn lo_qn vss cap_cmim w={shunt_w} l={shunt_l}
.ends
