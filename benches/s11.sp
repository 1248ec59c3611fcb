Sumstack input match with the LO held in one state at its running levels
.include ../spice/rx_frontend.sp
.include ../benches/lo_driver.sp
.include ../benches/lo_held.sp

.param lo_swing=0.46 held=0

vdd vdd 0 {vdd}

xdut vdd 0 rf_in lo_ip lo_qp lo_in lo_qn if_ip if_in if_qp if_qn vdd 0 0 rx_frontend

* The if ports are tied, so each load carries a quarter of the stack current,
* as it does on average while the lo runs, and node x sits at its running level.
xhold vdd 0 xdut.vlo lo_ip lo_qp lo_in lo_qn lo_held swing={lo_swing} held={held}
xrun vdd 0 lo_ip lo_qp lo_in lo_qn lo_running held={held}
rtie_i if_ip if_in 1
rtie_q if_qp if_qn 1
rtie_iq if_in if_qp 1

* a 2 V source behind 50 ohm makes v(rf_in) - 1 the reflected wave
vrf source 0 dc 0 ac 2
rsource source rf_in 50
xpad rf_in 0 cparasitic c=150f
vincident incident 0 dc 0 ac 1
ereflected reflected 0 rf_in incident 1

cl_ip if_ip 0 1p
cl_in if_in 0 1p
cl_qp if_qp 0 1p
cl_qn if_qn 0 1p

.control
* running gate swing, then the held state
tran 10p 20n 0 10p
meas tran lo_pp pp v(lo_ip) from=10n to=20n
let swing = lo_pp / v(vdd)[0]
echo "lo_swing = $&swing"
alterparam lo_swing = $&swing
alterparam held = 1
reset
op
let lna_margin = @n.xdut.xcore.xlna.xm.nsg13_lv_nmos[vsat]
let x_held = v(xdut.x)
echo "lna_vds_over_vdsat_v = $&lna_margin"
echo "x_held_v = $&x_held"
save v(reflected)
ac lin 121 2.38e9 2.50e9
meas ac s11_max_db max vdb(reflected) from=2.40e9 to=2.48e9
meas ac s11_at_2g44_db find vdb(reflected) at=2.44e9
set wr_singlescale wr_vecnames
wrdata s11.dat v(reflected)
.endc
.end
