.subckt mixer_iq x vlo lo_ip lo_qp lo_in lo_qn s_ip s_qp s_in s_qn vss

* switches
xmip s_ip lo_ip x vss sg13_lv_nmos w=240u l=0.13u ng=48  $ twice the former 120 um, so node x swings less at -28 dbm and the lna keeps its room at the lo edges
xmqp s_qp lo_qp x vss sg13_lv_nmos w=240u l=0.13u ng=48
xmin s_in lo_in x vss sg13_lv_nmos w=240u l=0.13u ng=48
xmqn s_qn lo_qn x vss sg13_lv_nmos w=240u l=0.13u ng=48

* gate bias
xrip vlo lo_ip vss rsil w=0.5u l=44.6u b=7   $ 5 kohm in 8 segments, corner far below the lo
xrqp vlo lo_qp vss rsil w=0.5u l=44.6u b=7
xrin vlo lo_in vss rsil w=0.5u l=44.6u b=7
xrqn vlo lo_qn vss rsil w=0.5u l=44.6u b=7
.ends
