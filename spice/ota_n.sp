.subckt ota_n vdd vss inp inn out ibias

* bias
xmb ibias ibias vss vss sg13_lv_nmos w=4u l=1u          $ 5 uA in
xmt tail ibias vss vss sg13_lv_nmos w=16u l=1u ng=4     $ 20 uA
xbs pbias ibias vss vss sg13_lv_nmos w=4u l=1u          $ 5 uA for the pmos source bias
xbd pbias pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2     $ quarter of xp1, so its gate follows vdd
xcs pcas ibias vss vss sg13_lv_nmos w=4u l=1u           $ 5 uA for the pmos cascode bias
xcd pcas pcas vdd vdd sg13_lv_pmos w=2u l=2u            $ about vdd - 0.7 v, keeps 0.17 v across xp1 at the slow corner
xns ncas pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2      $ 5 uA for the nmos cascode bias
xnd ncas ncas vss vss sg13_lv_nmos w=1u l=2u            $ about 0.51 v, keeps 0.12 v across xn1 at the slow corner

* input pair
xm1 fa inp tail vss sg13_lv_nmos w=4u l=4u              $ low g_m sets the crossover with a small xcc
xm2 fb inn tail vss sg13_lv_nmos w=4u l=4u

* folded branches
xp1 fa pbias vdd vdd sg13_lv_pmos w=32u l=1u ng=8       $ 20 uA, 10 uA left for each folded branch
xp2 fb pbias vdd vdd sg13_lv_pmos w=32u l=1u ng=8       $ as xp1
xc1 ga pcas fa vdd sg13_lv_pmos w=16u l=0.5u ng=4       $ folds 10 uA down to the mirror
xc2 out pcas fb vdd sg13_lv_pmos w=16u l=0.5u ng=4      $ as xc1
xn3 ga ncas ha vss sg13_lv_nmos w=8u l=0.5u ng=2        $ the mirror's two drains match, which holds the offset near 1 mV
xn4 out ncas hb vss sg13_lv_nmos w=8u l=0.5u ng=2       $ as xn3
xn1 ha ga vss vss sg13_lv_nmos w=8u l=2u ng=2           $ long for output resistance
xn2 hb ga vss vss sg13_lv_nmos w=8u l=2u ng=2           $ as xn1

* compensation
* The output is the one high-impedance node and its capacitor returns to vss, so v_gn stays still
* when vdd ripples. A Miller capacitor to a pmos output stage made v_gn follow vdd above 1 MHz.
xcc out vss cap_cmim w=50u l=50u                        $ 3.75 pF, loop a crossover near 9 MHz
.ends
