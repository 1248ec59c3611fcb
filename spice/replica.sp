.subckt replica vdd vss vgn vcga vcg vlo load ref xrep xtarget ilo lob1 lob0

* stack path at 1/16
xrl1 vdd l1 vss rsil w=2u l=114.3u b=0                  $ four r_l in series, the time-averaged drop of one load
xrl2 l1 l2 vss rsil w=2u l=114.3u b=0
xrl3 l2 l3 vss rsil w=2u l=114.3u b=0
xrl4 l3 load vss rsil w=2u l=114.3u b=0
xcg load vcga srep vss sg13_lv_nmos w=30u l=0.13u ng=3  $ 1/16 of one tia_cg device
xsw srep vdd xrep vss sg13_lv_nmos w=15u l=0.13u ng=3   $ 3/16 of one mixer switch, its gate sits at vdd
xlna xrep vgn vss vss sg13_lv_nmos w=15.625u l=0.13u ng=2   $ 1/16 of the lna

* loop a reference drop
xrref vdd ref vss rsil w=2u l=4004u b=0                 $ 14 kohm at 20 uA, 3.0 mA in the stack at tt
xcref vdd ref cap_cmim w=81.5u l=81.5u                  $ 10 pF holds ref to vdd above 1 MHz, where the reference current ripples

* loop b target
xrxt xtarget xd vss rsil w=0.5u l=1470u b=0
xdxt xd xd vss vss sg13_lv_nmos w=40u l=1u ng=4         $ reference core density at 5 uA

* v_lo generator
xdio d0 d0 xrep vss sg13_lv_nmos w=10u l=0.13u ng=2     $ switch fingers at 7.5 uA, near x + v_th
xrs0 d1 d0 vss rsil w=0.5u l=380u b=0
xrs1 ilo d1 vss rsil w=0.5u l=760u b=0
xss0 d0 lob0 d1 d1 sg13_lv_pmos w=10u l=0.13u ng=2      $ shorts its step while the pin is low
xss1 d1 lob1 ilo ilo sg13_lv_pmos w=10u l=0.13u ng=2

* filters to the stack
xrfc vcga vcg vss rsil w=0.5u l=714u b=0                $ 10 kohm
xcfc vcg vss cap_cmim w=57.7u l=57.7u                   $ 5 pF
xrfl ilo vlo vss rsil w=0.5u l=714u b=0                 $ same filter as v_cg, well under 200 ns
xcfl vlo vss cap_cmim w=57.7u l=57.7u
.ends
