Sumstack supply power with the LO running
.include ../spice/rx_frontend.sp
.include ../benches/lo_driver.sp

.param flo=2.43e9

* the LO driver has its own source, so only the IP's rail is counted
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}

xdut vdd 0 rf_in lo_ip lo_qp lo_in lo_qn if_ip if_in if_qp if_qn vdd 0 0 rx_frontend
xlo vddlo 0 lo_ip lo_qp lo_in lo_qn lo_driver flo={flo}

rsource rf_in 0 50
xpad rf_in 0 cparasitic c=150f

cl_ip if_ip 0 1p
cl_in if_in 0 1p
cl_qp if_qp 0 1p
cl_qn if_qn 0 1p

.save v(vdd) i(vdd)
.tran 10p 50n 0 10p

* mean power of the rail over the last 72 LO periods
.meas tran power_mw avg par('-1e3 * v(vdd) * i(vdd)') from=20.37037n to=50n
.end
