.subckt ota_p vdd vss inp inn out ibias

* bias
xmb ibias ibias vdd vdd sg13_lv_pmos w=8u l=1u ng=2     $ 5 uA out
xmt tail ibias vdd vdd sg13_lv_pmos w=32u l=1u ng=8     $ 20 uA

* input stage
xm1 o1 inp tail vdd sg13_lv_pmos w=40u l=1u ng=8        $ weak inversion, low vsg for inputs near 0.3 v
xm2 d2 inn tail vdd sg13_lv_pmos w=40u l=1u ng=8
xm3 d2 d2 vss vss sg13_lv_nmos w=2u l=1u               $ narrow load, strong inversion for gain
xm4 o1 d2 vss vss sg13_lv_nmos w=2u l=1u

* output stage
xm5 out o1 vss vss sg13_lv_nmos w=9u l=1u ng=3          $ 4.5 times m4 for 45 uA at balance
xm6 out ibias vdd vdd sg13_lv_pmos w=72u l=1u ng=18     $ 45 uA slews v_cg and the cg gates up in 0.2 us at start-up

* compensation
xrz o1 cz vss rsil w=0.5u l=350u b=0                    $ 5 kohm, zero above the crossover
xcc cz out cap_cmim w=36.5u l=36.5u                     $ 2 pF
.ends
