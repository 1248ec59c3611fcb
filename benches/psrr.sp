Sumstack supply rejection: ripple at 1, 5 and 20 MHz on vdd, LO running, no RF
.include ../spice/rx_frontend.sp
.include ../benches/lo_driver.sp

.param flo=2.43e9 ripple_peak=5m

* three ripple tones in series with the rail
vdc supply_a 0 {vdd}
vr1 supply_b supply_a dc 0 sin(0 {ripple_peak} 1e6)
vr5 supply_c supply_b dc 0 sin(0 {ripple_peak} 5e6)
vr20 vdd supply_c dc 0 sin(0 {ripple_peak} 20e6)
vddlo vddlo 0 {vdd}

xdut vdd 0 rf_in lo_ip lo_qp lo_in lo_qn if_ip if_in if_qp if_qn vdd 0 0 rx_frontend
xlo vddlo 0 lo_ip lo_qp lo_in lo_qn lo_driver flo={flo}

rsource rf_in 0 50
xpad rf_in 0 cparasitic c=150f

cl_ip if_ip 0 1p
cl_in if_in 0 1p
cl_qp if_qp 0 1p
cl_qn if_qn 0 1p

.save v(vdd) v(if_ip) v(if_in) v(if_qp) v(if_qn)
.tran 100p 1.05u 49n 10p

.control
run
* a 100 ps grid is plenty below 20 MHz and keeps the file small
linearize v(vdd) v(if_ip) v(if_in) v(if_qp) v(if_qn)
set wr_singlescale wr_vecnames
wrdata psrr.dat v(vdd) v(if_ip) v(if_in) v(if_qp) v(if_qn)
quit
.endc
.end
