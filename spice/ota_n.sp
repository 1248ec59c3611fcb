.subckt ota_n vdd vss inp inn out ibias

* bias
xmb ibias ibias vss vss sg13_lv_nmos w=4u l=1u          $ 5 uA in
xmt tail ibias vss vss sg13_lv_nmos w=16u l=1u ng=4     $ 20 uA

* input stage
xm1 o1 inp tail vss sg13_lv_nmos w=4u l=4u              $ low gm keeps the loop gain floor above 100 MHz down
xm2 d2 inn tail vss sg13_lv_nmos w=4u l=4u
xm3 d2 d2 vdd vdd sg13_lv_pmos w=40u l=1u ng=8          $ low vsg keeps the pair saturated with inputs near vdd
xm4 o1 d2 vdd vdd sg13_lv_pmos w=40u l=1u ng=8

* output stage
xm5 out o1 vdd vdd sg13_lv_pmos w=60u l=1u ng=12        $ 1.5 times m4 for 15 uA at balance
xm6 out ibias vss vss sg13_lv_nmos w=12u l=1u ng=3      $ 15 uA

* compensation
xrz o1 cz vss rsil w=0.5u l=350u b=0                    $ 5 kohm, zero above the crossover
xcc cz out cap_cmim w=44.7u l=44.7u                     $ 3 pF
.ends
