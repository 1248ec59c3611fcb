.subckt bias_cgm vdd vss ibias_n ibias_p iref ilo ixt

* beta multiplier
xm1 nb nb vss vss sg13_lv_nmos w=80u l=1u ng=8          $ weak inversion at 10 uA, current goes as 1/r
xm2 d2 nb src vss sg13_lv_nmos w=640u l=1u ng=64        $ eight times m1
xc2 pb vc d2 vss sg13_lv_nmos w=640u l=0.5u ng=64       $ holds the m2 drain, which has poor output resistance
xr src vss vss rsil w=1u l=920u b=0                     $ 6.4 kohm sets 10 uA
xm3 d3 pb vdd vdd sg13_lv_pmos w=16u l=2u ng=4          $ 1:1 mirror
xc3 nb vcp d3 vdd sg13_lv_pmos w=16u l=0.5u ng=4        $ fixes the m3 drain as vdd moves
xm4 pb pb vdd vdd sg13_lv_pmos w=16u l=2u ng=4

* cascode bias
xmc vc2 pb vdd vdd sg13_lv_pmos w=4u l=2u               $ 2.5 uA
xdc2 vc2 vc2 vc vss sg13_lv_nmos w=1u l=2u              $ about 0.85 v for the iref cascode
xdc vc vc vss vss sg13_lv_nmos w=1u l=2u                $ about 0.4 v for xc2
xmcp vcp nb vss vss sg13_lv_nmos w=20u l=1u ng=2        $ runs from nb, so the start-up also opens the pmos cascodes
xdcp vcp vcp vdd vdd sg13_lv_pmos w=1u l=4u             $ about vdd - 0.85 v

* start-up
xs1 st vss vdd vdd sg13_lv_pmos w=0.5u l=20u            $ about 1 uA, holds xs3 on until the reference is near its current
xs2 st nb vss vss sg13_lv_nmos w=10u l=1u
xs3 pb st nb vss sg13_lv_nmos w=4u l=1u                 $ injects into nb while st is high

* nmos mirror reference
xm5 d5 pb vdd vdd sg13_lv_pmos w=16u l=2u ng=4          $ 10 uA
xc5 ns vcp d5 vdd sg13_lv_pmos w=16u l=0.5u ng=4
xm6 ns ns vss vss sg13_lv_nmos w=8u l=2u ng=4           $ 2 um fingers, as every nmos output below

* outputs
xon ibias_n pb vdd vdd sg13_lv_pmos w=8u l=2u ng=2      $ 5 uA
xlo ilo pb vdd vdd sg13_lv_pmos w=48u l=2u ng=12        $ 30 uA, low-impedance v_lo
xxt dxt pb vdd vdd sg13_lv_pmos w=16u l=2u ng=4         $ 10 uA
xcxt ixt vcp dxt vdd sg13_lv_pmos w=16u l=0.5u ng=4     $ loop b target must not follow vdd
xop ibias_p ns vss vss sg13_lv_nmos w=4u l=2u ng=2      $ 5 uA
xrf dref ns vss vss sg13_lv_nmos w=16u l=2u ng=8        $ 20 uA
xrfc iref vc2 dref vss sg13_lv_nmos w=16u l=0.5u ng=8   $ the reference drop must not follow vdd
.ends
