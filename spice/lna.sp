.subckt lna x gate src vgn vss
xm x gate src vss sg13_lv_nmos w=250u l=0.13u ng=25   $ g_m about 40 mS at 3 mA
xrg vgn gate vss rsil w=0.5u l=44.53u b=15           $ 10 kohm, 16 segments
.ends
