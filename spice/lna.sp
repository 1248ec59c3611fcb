.subckt lna x gate src vgn vss
xm x gate src vss sg13_lv_nmos w=250u l=0.13u ng=25   $ g_m about 40 mS at 3 mA
xcex gate src cap_cmim w=8.16u l=8.16u                $ 100 fF trims the input q
xrg vgn gate vss rsil w=0.5u l=44.53u b=15           $ 10 kohm, 16 segments
.ends
