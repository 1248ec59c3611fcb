.subckt lo_driver vddlo vss lo_ip lo_qp lo_in lo_qn flo=2.43e9 duty=0.227 edge=40p q_width=0 q_skew=0 cap_w=13u cap_l=13u start=0

* 25 % phases from the soc's pulse generator
* each phase is the product of two tanh edges of the lo phase, so the source has no breakpoints
* and the solver never drops to first order at a corner. q_width widens and q_skew delays
* both q pulses, for the lo input requirement runs. duty is below 25 % because the two
* stages widen the pulse by about 11 ps. The lo stays idle, every phase low, until about
* 1 ns before start, and then swells to its full level by start. One phase is always
* partly on, so a hard start would be a step that the solver can fail on.
.param sharp={0.3501409 / (flo * edge)} halfi={3.141592653589793 * duty} halfq={3.141592653589793 * (duty + q_width * flo)}
bip pip vss v=0.125 * (1 + tanh((time - {start}) / 1e-10 + 6)) * v(vddlo, vss) * (1 + tanh({sharp} * sin(2 * pi * {flo} * time + {halfi}))) * (1 + tanh({sharp} * sin({halfi} - 2 * pi * {flo} * time)))
bqp pqp vss v=0.125 * (1 + tanh((time - {start}) / 1e-10 + 6)) * v(vddlo, vss) * (1 + tanh({sharp} * sin(2 * pi * {flo} * (time - {q_skew}) - pi / 2 + {halfq}))) * (1 + tanh({sharp} * sin({halfq} - 2 * pi * {flo} * (time - {q_skew}) + pi / 2)))
bin pin vss v=0.125 * (1 + tanh((time - {start}) / 1e-10 + 6)) * v(vddlo, vss) * (1 + tanh({sharp} * sin(2 * pi * {flo} * time - pi + {halfi}))) * (1 + tanh({sharp} * sin({halfi} - 2 * pi * {flo} * time + pi)))
bqn pqn vss v=0.125 * (1 + tanh((time - {start}) / 1e-10 + 6)) * v(vddlo, vss) * (1 + tanh({sharp} * sin(2 * pi * {flo} * (time - {q_skew}) - 3 * pi / 2 + {halfq}))) * (1 + tanh({sharp} * sin({halfq} - 2 * pi * {flo} * (time - {q_skew}) + 3 * pi / 2)))

* first stage
* l = 0.3 um because its slow edges carry most of the pulse width error, and the pmos drive
* current moves 2.2 % per 2 nm of length at 0.13 um against 0.6 % here
xaip bip pip vddlo vddlo sg13_lv_pmos w=32u l=0.3u ng=8
xbip bip pip vss vss sg13_lv_nmos w=16u l=0.3u ng=4
xaqp bqp pqp vddlo vddlo sg13_lv_pmos w=32u l=0.3u ng=8
xbqp bqp pqp vss vss sg13_lv_nmos w=16u l=0.3u ng=4
xain bin pin vddlo vddlo sg13_lv_pmos w=32u l=0.3u ng=8
xbin bin pin vss vss sg13_lv_nmos w=16u l=0.3u ng=4
xaqn bqn pqn vddlo vddlo sg13_lv_pmos w=32u l=0.3u ng=8
xbqn bqn pqn vss vss sg13_lv_nmos w=16u l=0.3u ng=4

* output stage
* twice the first cut's width at twice its length keeps the edges at the switch gate and the gate swing
xcip dip bip vddlo vddlo sg13_lv_pmos w=64u l=0.26u ng=16
xdip dip bip vss vss sg13_lv_nmos w=32u l=0.26u ng=8
xcqp dqp bqp vddlo vddlo sg13_lv_pmos w=64u l=0.26u ng=16
xdqp dqp bqp vss vss sg13_lv_nmos w=32u l=0.26u ng=8
xcin din bin vddlo vddlo sg13_lv_pmos w=64u l=0.26u ng=16
xdin din bin vss vss sg13_lv_nmos w=32u l=0.26u ng=8
xcqn dqn bqn vddlo vddlo sg13_lv_pmos w=64u l=0.26u ng=16
xdqn dqn bqn vss vss sg13_lv_nmos w=32u l=0.26u ng=8

* coupling, sized against the doubled switch gates for about 0.5 v pp per volt of vddlo at tt
xsip dip lo_ip cap_cmim w={cap_w} l={cap_l}
xsqp dqp lo_qp cap_cmim w={cap_w} l={cap_l}
xsin din lo_in cap_cmim w={cap_w} l={cap_l}
xsqn dqn lo_qn cap_cmim w={cap_w} l={cap_l}
.ends
