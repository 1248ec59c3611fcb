Sumstack chain: -60 dBm at 2.44 GHz down-converted to a 10 MHz IF
.include ../spice/rx_frontend.sp
.include ../benches/lo_driver.sp

.param ripple_vpp=0 gain=1 lob1=0 lob0=0
.param flo=2.43e9 frf=2.44e9 ripple_period=20n
* the measured window, which must hold whole periods of the LO, the RF, the IF and the spurs, and two of the IF
* It opens at 100 ns because v_cg and the stack current settle with a time constant near 90 ns after the
* LO starts, and the bias rows compare the window's two halves.
.param window_start=100n window_stop=300n
* 632 uV peak EMF is -60 dBm available, 316 uV at a matched rf_in
.param vrf=632.5u
.csparam frf={frf} flo={flo} ripple_period={ripple_period} window_start={window_start} window_stop={window_stop}

* supplies, with the square ripple on the IP's rail alone
* The high level keeps a literal 9.5 ns at every period. A width computed from ripple_period comes out one
* rounding step off 9.5n, which moves the time points and the figures in their last printed digit.
vdd vdd 0 pulse({vdd-ripple_vpp/2} {vdd+ripple_vpp/2} 0 0.5n 0.5n 9.5n {ripple_period})
vddlo vddlo 0 {vdd}

* static pins
vgain gain 0 {gain*vdd}
vlob1 lob1 0 {lob1*vdd}
vlob0 lob0 0 {lob0*vdd}

xdut vdd 0 rf_in lo_ip lo_qp lo_in lo_qn if_ip if_in if_qp if_qn gain lob1 lob0 rx_frontend
xlo vddlo 0 lo_ip lo_qp lo_in lo_qn lo_driver flo={flo}

* source and pad
vrf source 0 dc 0 sin(0 {vrf} {frf})
rsource source rf_in 50
xpad rf_in 0 cparasitic c=150f

* next-stage loads
cl_ip if_ip 0 1p
cl_in if_in 0 1p
cl_qp if_qp 0 1p
cl_qn if_qn 0 1p

* peak switch gate voltages, against node x and against the bulk at vss
bgs gs_peak 0 v=max(max(v(lo_ip), v(lo_qp)), max(v(lo_in), v(lo_qn))) - v(xdut.x)
bgb gb_peak 0 v=max(max(v(lo_ip), v(lo_qp)), max(v(lo_in), v(lo_qn)))

.save v(source) v(rf_in) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(gs_peak) v(gb_peak) v(xdut.x) v(xdut.vlo)
.save l.xdut.xls.l1#branch @n.xdut.xrep.xlna.nsg13_lv_nmos[ids]
.save @n.xdut.xcore.xlna.xm.nsg13_lv_nmos[vsat] @n.xdut.xcore.xtia.xmip.nsg13_lv_nmos[vsat] @n.xdut.xcore.xtia.xmqp.nsg13_lv_nmos[vsat]
.save @n.xdut.xcore.xtia.xmin.nsg13_lv_nmos[vsat] @n.xdut.xcore.xtia.xmqn.nsg13_lv_nmos[vsat]
.save v(lo_ip) v(xdut.vcg) @n.xdut.xcore.xmix.xmip.nsg13_lv_nmos[vth]
.save v(vddlo) i(vddlo)
.tran 10p {window_stop} 0 10p

* from the first pulse after the idle LO
.meas tran vgs_sw_max max v(gs_peak) from=0 to={window_stop}
.meas tran vgb_sw_max max v(gb_peak) from=0 to={window_stop}

* headroom while running
.meas tran x_mean_v avg v(xdut.x) from={window_start} to={window_stop}
.meas tran lna_vds_over_vdsat_min_v min @n.xdut.xcore.xlna.xm.nsg13_lv_nmos[vsat] from={window_start} to={window_stop}
.meas tran cg_ip_vds_over_vdsat_min_v min @n.xdut.xcore.xtia.xmip.nsg13_lv_nmos[vsat] from={window_start} to={window_stop}
.meas tran cg_qp_vds_over_vdsat_min_v min @n.xdut.xcore.xtia.xmqp.nsg13_lv_nmos[vsat] from={window_start} to={window_stop}
.meas tran cg_in_vds_over_vdsat_min_v min @n.xdut.xcore.xtia.xmin.nsg13_lv_nmos[vsat] from={window_start} to={window_stop}
.meas tran cg_qn_vds_over_vdsat_min_v min @n.xdut.xcore.xtia.xmqn.nsg13_lv_nmos[vsat] from={window_start} to={window_stop}
.meas tran cg_vds_over_vdsat_min_v param='min(min(cg_ip_vds_over_vdsat_min_v, cg_qp_vds_over_vdsat_min_v), min(cg_in_vds_over_vdsat_min_v, cg_qn_vds_over_vdsat_min_v))'
.meas tran vlo_v avg v(xdut.vlo) from={window_start} to={window_stop}

* switch gate levels while running, and the off level's distance below x + v_th
.meas tran lo_on_v max v(lo_ip) from={window_start} to={window_stop}
.meas tran lo_off_v min v(lo_ip) from={window_start} to={window_stop}
.meas tran vth_sw_v avg @n.xdut.xcore.xmix.xmip.nsg13_lv_nmos[vth] from={window_start} to={window_stop}
.meas tran sw_off_margin_v param='x_mean_v + vth_sw_v - lo_off_v'

* gate swing over the lo supply, and the lo chain's mean supply current
.meas tran vddlo_v avg v(vddlo) from={window_start} to={window_stop}
.meas tran lo_swing param='(lo_on_v - lo_off_v) / vddlo_v'
.meas tran lo_supply_amps avg i(vddlo) from={window_start} to={window_stop}
.meas tran lo_supply_ma param='-1e3 * lo_supply_amps'

* bias drift across the window, which would read as a low tone at the if
.meas tran vlo_early avg v(xdut.vlo) from={window_start} to={(window_start+window_stop)/2}
.meas tran vlo_late avg v(xdut.vlo) from={(window_start+window_stop)/2} to={window_stop}
.meas tran vcg_early avg v(xdut.vcg) from={window_start} to={(window_start+window_stop)/2}
.meas tran vcg_late avg v(xdut.vcg) from={(window_start+window_stop)/2} to={window_stop}
.meas tran bias_drift_mv param='1e3 * max(abs(vlo_late - vlo_early), abs(vcg_late - vcg_early))'

* stack current in L_s beside 16 times the replica's LNA current
.meas tran stack_amps avg i(l.xdut.xls.l1) from={window_start} to={window_stop}
.meas tran replica_amps avg @n.xdut.xrep.xlna.nsg13_lv_nmos[ids] from={window_start} to={window_stop}
.meas tran i_stack_ma param='1e3 * stack_amps'
.meas tran i_replica16_ma param='16e3 * replica_amps'

.control
run
set wr_singlescale wr_vecnames
wrdata chain.dat v(source) v(rf_in) v(if_ip) v(if_in) v(if_qp) v(if_qn)
* the run's own frequencies and window for the measure, written last because numdgt also sets the digits of wrdata
set numdgt=12
print frf flo ripple_period window_start window_stop > chain_run.txt
quit
.endc
.end
