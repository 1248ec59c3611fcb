.subckt replica vdd vss vgn vcga vcg vlo load ref xrep xtarget ilo lob1 lob0

* stack path at 1/16
xrl1 vdd l1 vss rsil w=2u l=114.3u b=0                  $ four r_l in series, the time-averaged drop of one load
xrl2 l1 l2 vss rsil w=2u l=114.3u b=0
xrl3 l2 l3 vss rsil w=2u l=114.3u b=0
xrl4 l3 load vss rsil w=2u l=114.3u b=0
xcg load vcga srep vss sg13_lv_nmos w=40u l=0.13u ng=4  $ 1/16 of one tia_cg device
xsw srep vdd xrep vss sg13_lv_nmos w=15u l=0.13u ng=3   $ 1/16 of one mixer switch, its gate sits at vdd
xlna xrep vgn vss vss sg13_lv_nmos w=15.625u l=0.13u ng=2   $ 1/16 of the lna

* loop a reference drop
xrref vdd ref vss rsil w=2u l=3372u b=0                 $ 11.8 kohm at 20 uA, about 3.0 mA in the stack at tt; 5 % under the first cut for the cg room at 85 c, 1.08 v
xcref vdd ref cap_cmim w=40.8u l=40.8u                  $ 2.5 pF holds ref to vdd above 5 MHz, where the reference current ripples; more slows the start-up

* loop b target
* 10 uA of reference current in xrxc gives a ptat target, which the diode clamps once it
* conducts, so the target rises by only about 70 mv from slow and cold to fast and hot. That keeps
* the lna's room at the cold corners and leaves room for the cg devices at 85 c and 1.08 v.
xrxb xtarget xd vss rsil w=0.5u l=2360u b=0             $ 33 kohm, sets how hard the diode clamps; 42 kohm left the cg devices 25 mv at ff, 85 c, 1.08 v
xrxc xtarget vss vss rsil w=0.5u l=2800u b=0            $ 39 kohm
xdxt xd xd vss vss sg13_lv_nmos w=8u l=1u ng=2          $ under 1 uA when cold, about 4 uA at the fast corner

* v_lo generator
* Its 30 uA returns through the replica lna, so loop a's reference drop is set lower to match.
xdio d0 d0 xrep vss sg13_lv_nmos w=80u l=0.13u ng=16    $ switch fingers at 30 uA, about 25 mv under the first cut's v_lo for the gate rating
xrs0 d1 d0 vss rsil w=0.5u l=95u b=0                    $ 40 mv step
xrs1 ilo d1 vss rsil w=0.5u l=190u b=0                  $ 80 mv step
xss0 d0 lob0 d1 d1 sg13_lv_pmos w=40u l=0.13u ng=8      $ shorts its step while the pin is low
xss1 d1 lob1 ilo ilo sg13_lv_pmos w=40u l=0.13u ng=8

* filters to the stack
xrfc vcga vcg vss rsil w=0.5u l=714u b=0                $ 10 kohm
xcfc vcg vss cap_cmim w=57.7u l=57.7u                   $ 5 pF
* The lo coupling capacitors pump charge into v_lo when the lo starts, and the switch gates
* leak while on. A low source resistance lets v_lo settle in about 10 ns and keeps the
* leakage shift small.
xrfl ilo vlo vss rsil w=0.5u l=71.4u b=0                $ 1 kohm
xcfl vlo vss cap_cmim w=57.7u l=57.7u                   $ 5 pF holds the start-up bump near 40 mv
.ends
