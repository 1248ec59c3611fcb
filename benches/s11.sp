Sumstack input match with the LO ports at their own bias
.include ../spice/rx_frontend.sp

vdd vdd 0 {vdd}

xdut vdd 0 rf_in lo_ip lo_qp lo_in lo_qn if_ip if_in if_qp if_qn vdd 0 0 rx_frontend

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

.save v(reflected)
.ac lin 121 2.38e9 2.50e9

.meas ac s11_max_db max vdb(reflected) from=2.40e9 to=2.48e9
.end
