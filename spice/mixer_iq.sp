.subckt mixer_iq x vlo lo_ip lo_qp lo_in lo_qn s_ip s_qp s_in s_qn vss

* switches
xmip s_ip lo_ip x vss sg13_lv_nmos w=120u l=0.13u ng=24  $ wide for the smaller gate swing that keeps 1.5 v, 40 mv on-drop at 3 mA
xmqp s_qp lo_qp x vss sg13_lv_nmos w=120u l=0.13u ng=24
xmin s_in lo_in x vss sg13_lv_nmos w=120u l=0.13u ng=24
xmqn s_qn lo_qn x vss sg13_lv_nmos w=120u l=0.13u ng=24

* gate bias
xrip vlo lo_ip vss rsil w=0.5u l=44.6u b=7   $ 5 kohm in 8 segments, corner far below the lo
xrqp vlo lo_qp vss rsil w=0.5u l=44.6u b=7
xrin vlo lo_in vss rsil w=0.5u l=44.6u b=7
xrqn vlo lo_qn vss rsil w=0.5u l=44.6u b=7
.ends
