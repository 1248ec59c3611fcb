Sumstack model blocks: mixer and TIAs driven by an RF current into node x
.include ../spice/rx_frontend.sp
.include ../benches/lo_driver.sp

.param flo=2.43e9 frf=2.44e9
* the LNA's current at -60 dBm, from its held-x run, and the step to -28 dBm
.param inject_amps=31u large_ratio=39.81

vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}
vgain gain 0 {vdd}
vlob1 lob1 0 0
vlob0 lob0 0 0

* signal path, wired as in rx_frontend, with the input terminated and no signal
xcin rf_in rfg cap_cmim w=44.7u l=44.7u
xlg rfg gate ind_q10 l=12n
xls src 0 ind_q10 l=0.35n
xcore vdd 0 gate src x vgn vcg vlo gain lo_ip lo_qp lo_in lo_qn if_ip if_in if_qp if_qn rx_core
vtank x xt 0
xlx xt xdc ind_q10 l=3.8n
xcx xdc 0 cap_cmim w=57.74u l=57.74u
rsource rf_in 0 50
xpad rf_in 0 cparasitic c=150f

* bias, wired as in rx_frontend
xbias vdd 0 ibias_n ibias_p ref ilo xtarget bias_cgm
xrep vdd 0 vgn vcga vcg vlo load ref xrep xtarget ilo lob1 lob0 replica
xota vdd 0 load ref vgn ibias_n ota_n
xotb vdd 0 xtarget xrep vcga ibias_p ota_p
xwgn vgn 0 cparasitic c=30f
xwcg vcg 0 cparasitic c=30f
xwlo vlo 0 cparasitic c=30f

xlo vddlo 0 lo_ip lo_qp lo_in lo_qn lo_driver flo={flo}

* rf current into x
* The level steps up at 150 ns, a zero crossing of the tone, and the second
* window from 200 to 300 ns gives the compression after node x.
binject 0 inject i=(time < 150n ? {inject_amps} : {inject_amps * large_ratio}) * sin(2 * pi * {frf} * time)
vinject inject x 0

cl_ip if_ip 0 1p
cl_in if_in 0 1p
cl_qp if_qp 0 1p
cl_qn if_qn 0 1p

.save v(x) i(vinject) i(vtank) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(vgn)
.tran 10p 300n 0 10p

.control
run
set wr_singlescale wr_vecnames
wrdata model_mixer.dat v(x) i(vinject) i(vtank) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(vgn)
quit
.endc
.end
