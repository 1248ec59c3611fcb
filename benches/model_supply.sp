Sumstack model blocks: supply to IF coupling with the LO held at its mean
.include ../spice/rx_frontend.sp

vdd vdd 0 dc {vdd} ac 1
vgain gain 0 {vdd}
vlob1 lob1 0 0
vlob0 lob0 0 0

* signal path, wired as in rx_frontend, with the input terminated and no signal
xcin rf_in rfg cap_cmim w=44.7u l=44.7u
xlg rfg gate ind_q10 l=12n
xls src 0 ind_q10 l=0.35n
xcore vdd 0 gate src x vgn vcg lo_mean gain lo_mean lo_mean lo_mean lo_mean if_ip if_in if_qp if_qn rx_core
xlx x xdc ind_q10 l=3.8n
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

* lo pins and the core's v_lo port at one level that puts x at the replica's x
* The loop has a gain of 10000 and a 1e6 s time constant, so it sets the level at
* the operating point and is open at every ac frequency. The core's v_lo port
* moves with the pins, so the gate bias resistors draw nothing from the replica.
bloop 0 lo_error i=10m * (v(xrep) - v(x))
rloop lo_error 0 1meg
cloop lo_error 0 1
elo lo_mean 0 lo_error 0 1

cl_ip if_ip 0 1p
cl_in if_in 0 1p
cl_qp if_qp 0 1p
cl_qn if_qn 0 1p

.control
set wr_singlescale wr_vecnames
op
let x_v = v(x)
let xrep_v = v(xrep)
let vgn_v = v(vgn)
let lo_v = v(lo_mean)
let stack_amps = -i(vdd)
echo "x_v $&x_v" > model_supply_op.txt
echo "xrep_v $&xrep_v" >> model_supply_op.txt
echo "vgn_v $&vgn_v" >> model_supply_op.txt
echo "lo_v $&lo_v" >> model_supply_op.txt
echo "supply_amps $&stack_amps" >> model_supply_op.txt
ac dec 10 1e6 100e6
wrdata model_supply.dat v(if_ip) v(if_in) v(if_qp) v(if_qn)
quit
.endc
.end
