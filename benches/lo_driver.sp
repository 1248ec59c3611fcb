.subckt lo_driver vddlo vss lo_ip lo_qp lo_in lo_qn flo=2.43e9

* phases
* each pulse is one edge wider than 25 % because the buffers shorten it by about 20 ps
* the 1.2 v pulse level is fixed, and the first inverter restores it to vddlo
vip pip vss pulse(0 1.2 0 20p 20p {0.25/flo} {1/flo})
vqp pqp vss pulse(0 1.2 {0.25/flo} 20p 20p {0.25/flo} {1/flo})
vin pin vss pulse(0 1.2 {0.5/flo} 20p 20p {0.25/flo} {1/flo})
vqn pqn vss pulse(0 1.2 {0.75/flo} 20p 20p {0.25/flo} {1/flo})

* buffers
xaip bip pip vddlo vddlo sg13_lv_pmos w=16u l=0.13u ng=4   $ first stage
xbip bip pip vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xcip dip bip vddlo vddlo sg13_lv_pmos w=32u l=0.13u ng=8   $ sharp edges through the coupling cap
xdip dip bip vss vss sg13_lv_nmos w=16u l=0.13u ng=4

xaqp bqp pqp vddlo vddlo sg13_lv_pmos w=16u l=0.13u ng=4
xbqp bqp pqp vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xcqp dqp bqp vddlo vddlo sg13_lv_pmos w=32u l=0.13u ng=8
xdqp dqp bqp vss vss sg13_lv_nmos w=16u l=0.13u ng=4

xain bin pin vddlo vddlo sg13_lv_pmos w=16u l=0.13u ng=4
xbin bin pin vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xcin din bin vddlo vddlo sg13_lv_pmos w=32u l=0.13u ng=8
xdin din bin vss vss sg13_lv_nmos w=16u l=0.13u ng=4

xaqn bqn pqn vddlo vddlo sg13_lv_pmos w=16u l=0.13u ng=4
xbqn bqn pqn vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xcqn dqn bqn vddlo vddlo sg13_lv_pmos w=32u l=0.13u ng=8
xdqn dqn bqn vss vss sg13_lv_nmos w=16u l=0.13u ng=4

* coupling, sized against the switch gate for 0.45 v pp per volt of vddlo
xsip dip lo_ip cap_cmim w=10.3u l=10.3u
xsqp dqp lo_qp cap_cmim w=10.3u l=10.3u
xsin din lo_in cap_cmim w=10.3u l=10.3u
xsqn dqn lo_qn cap_cmim w=10.3u l=10.3u
.ends
