.subckt tia_cg vdd vss vcg gain s_ip s_qp s_in s_qn if_ip if_qp if_in if_qn

* common-gate devices
xmip if_ip vcg s_ip vss sg13_lv_nmos w=640u l=0.13u ng=64   $ low v_dsat leaves room at fast, 1.08 v
xmqp if_qp vcg s_qp vss sg13_lv_nmos w=640u l=0.13u ng=64
xmin if_in vcg s_in vss sg13_lv_nmos w=640u l=0.13u ng=64
xmqn if_qn vcg s_qn vss sg13_lv_nmos w=640u l=0.13u ng=64

* loads
xrip vdd if_ip vss rsil w=2u l=114.3u b=0   $ 400 ohm
xrqp vdd if_qp vss rsil w=2u l=114.3u b=0
xrin vdd if_in vss rsil w=2u l=114.3u b=0
xrqn vdd if_qn vss rsil w=2u l=114.3u b=0
xcip vdd if_ip cap_cmim w=81.5u l=81.5u     $ 10 pF, pole at 40 MHz
xcqp vdd if_qp cap_cmim w=81.5u l=81.5u
xcin vdd if_in cap_cmim w=81.5u l=81.5u
xcqn vdd if_qn cap_cmim w=81.5u l=81.5u

* low gain
xpip hip gain vdd vdd sg13_lv_pmos w=120u l=0.13u ng=24  $ 17 ohm on, off while gain is high
xpqp hqp gain vdd vdd sg13_lv_pmos w=120u l=0.13u ng=24
xpin hin gain vdd vdd sg13_lv_pmos w=120u l=0.13u ng=24
xpqn hqn gain vdd vdd sg13_lv_pmos w=120u l=0.13u ng=24
xhip hip if_ip vss rsil w=2u l=109.3u b=0   $ 383 ohm, plus 17 ohm of pmos
xhqp hqp if_qp vss rsil w=2u l=109.3u b=0
xhin hin if_in vss rsil w=2u l=109.3u b=0
xhqn hqn if_qn vss rsil w=2u l=109.3u b=0
.ends
