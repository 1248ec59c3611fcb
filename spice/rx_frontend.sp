.include rx_core.sp
.include ind_q10.sp
.include bias_cgm.sp
.include replica.sp
.include ota_n.sp
.include ota_p.sp

.subckt rx_frontend vdd vss rf_in lo_ip lo_qp lo_in lo_qn if_ip if_in if_qp if_qn gain lob1 lob0

* signal path
xcin rf_in rfg cap_cmim w=44.7u l=44.7u                 $ 3 pF dc block
xlg rfg gate ind_q10 l=12n                              $ input match with l_s and the gate's c_gs, layout allowance included
xls src vss ind_q10 l=0.35n                             $ ground return included, each 0.05 nH more costs about 0.5 dB
xcore vdd vss gate src x vgn vcg vlo gain lo_ip lo_qp lo_in lo_qn if_ip if_in if_qp if_qn rx_core
xlx x xdc ind_q10 l=3.8n                                $ tunes node x with c_x, and below 3.8 nH s11 at slow_hot rises
xcx xdc vss cap_cmim w=57.74u l=57.74u                  $ 5 pF dc block

* bias and its two loops
xbias vdd vss ibias_n ibias_p ref ilo xtarget bias_cgm
xrep vdd vss vgn vcga vcg vlo load ref xrep xtarget ilo lob1 lob0 replica
xota vdd vss load ref vgn ibias_n ota_n
xotb vdd vss xtarget xrep vcga ibias_p ota_p

* routes from the bias block to the core
xwgn vgn vss cparasitic c=30f
xwcg vcg vss cparasitic c=30f
xwlo vlo vss cparasitic c=30f
.ends
