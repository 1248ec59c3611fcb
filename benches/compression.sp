Sumstack compression: gain at -60 dBm, then at -28 dBm, in one transient
.include ../spice/rx_frontend.sp
.include ../benches/lo_driver.sp

.param flo=2.43e9 frf=2.44e9
* peak EMF of -60 dBm and -28 dBm available from 50 ohm
.param vsmall=632.5u vlarge=25.18m

vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}

xdut vdd 0 rf_in lo_ip lo_qp lo_in lo_qn if_ip if_in if_qp if_qn vdd 0 0 rx_frontend
xlo vddlo 0 lo_ip lo_qp lo_in lo_qn lo_driver flo={flo}

* the amplitude steps at 150 ns, on a zero crossing of the tone
brf source 0 v=(time < 150n ? {vsmall} : {vlarge}) * sin(2 * pi * {frf} * time)
rsource source rf_in 50
xpad rf_in 0 cparasitic c=150f

cl_ip if_ip 0 1p
cl_in if_in 0 1p
cl_qp if_qp 0 1p
cl_qn if_qn 0 1p

.save v(rf_in) v(if_ip) v(if_in) v(if_qp) v(if_qn)
.tran 10p 300n 49n 10p

.control
run
set wr_singlescale wr_vecnames
wrdata compression.dat v(rf_in) v(if_ip) v(if_in) v(if_qp) v(if_qn)
quit
.endc
.end
