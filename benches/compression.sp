Sumstack compression: gain at -60 dBm, then at -28 dBm, in one transient
.include ../spice/rx_frontend.sp
.include ../benches/lo_driver.sp

.param flo=2.43e9 frf=2.44e9
* peak EMF of -60 dBm and -28 dBm available from 50 ohm
.param vsmall=632.5u vlarge=25.18m
* each window must hold whole periods of the LO, the RF and the IF
.param step_time=150n small_start=50n small_stop=150n large_start=200n large_stop=300n
.csparam frf={frf} flo={flo} small_start={small_start} small_stop={small_stop} large_start={large_start} large_stop={large_stop}

vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}

xdut vdd 0 rf_in lo_ip lo_qp lo_in lo_qn if_ip if_in if_qp if_qn vdd 0 0 rx_frontend
xlo vddlo 0 lo_ip lo_qp lo_in lo_qn lo_driver flo={flo}

* the amplitude steps at step_time, on a zero crossing of the tone
brf source 0 v=(time < {step_time} ? {vsmall} : {vlarge}) * sin(2 * pi * {frf} * time)
rsource source rf_in 50
xpad rf_in 0 cparasitic c=150f

cl_ip if_ip 0 1p
cl_in if_in 0 1p
cl_qp if_qp 0 1p
cl_qn if_qn 0 1p

.save v(source) v(rf_in) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(xdut.x)
.save @n.xdut.xcore.xlna.xm.nsg13_lv_nmos[vsat] @n.xdut.xcore.xtia.xmip.nsg13_lv_nmos[vsat] @n.xdut.xcore.xtia.xmqp.nsg13_lv_nmos[vsat]
.save @n.xdut.xcore.xtia.xmin.nsg13_lv_nmos[vsat] @n.xdut.xcore.xtia.xmqn.nsg13_lv_nmos[vsat]
.tran 10p {large_stop} {small_start-1n} 10p

* headroom at -28 dBm
.meas tran lna_vds_over_vdsat_min_v min @n.xdut.xcore.xlna.xm.nsg13_lv_nmos[vsat] from={large_start} to={large_stop}
.meas tran cg_ip_vds_over_vdsat_min_v min @n.xdut.xcore.xtia.xmip.nsg13_lv_nmos[vsat] from={large_start} to={large_stop}
.meas tran cg_qp_vds_over_vdsat_min_v min @n.xdut.xcore.xtia.xmqp.nsg13_lv_nmos[vsat] from={large_start} to={large_stop}
.meas tran cg_in_vds_over_vdsat_min_v min @n.xdut.xcore.xtia.xmin.nsg13_lv_nmos[vsat] from={large_start} to={large_stop}
.meas tran cg_qn_vds_over_vdsat_min_v min @n.xdut.xcore.xtia.xmqn.nsg13_lv_nmos[vsat] from={large_start} to={large_stop}
.meas tran cg_vds_over_vdsat_min_v param='min(min(cg_ip_vds_over_vdsat_min_v, cg_qp_vds_over_vdsat_min_v), min(cg_in_vds_over_vdsat_min_v, cg_qn_vds_over_vdsat_min_v))'
.meas tran x_min_v min v(xdut.x) from={large_start} to={large_stop}

.control
run
set wr_singlescale wr_vecnames
wrdata compression.dat v(source) v(rf_in) v(if_ip) v(if_in) v(if_qp) v(if_qn)
* written last, because numdgt also sets the digits of wrdata
set numdgt=12
print frf flo small_start small_stop large_start large_stop > compression_run.txt
quit
.endc
.end
