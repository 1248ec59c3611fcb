Sumstack supply rejection: eight ripple tones from 1 to 20 MHz on vdd, LO running, no RF
.include ../spice/rx_frontend.sp
.include ../benches/lo_driver.sp

.param flo=2.43e9 ripple_peak=8m

* The ripple shifts the bias by rectification, which takes about 200 ns to settle. The LO is held
* idle for that time, because an idle LO costs the solver little, and then runs for 300 ns before
* the window opens. The measure checks that v_lo has settled. On the present LO drive v_lo settles
* from the LO's start with a time constant near 60 ns: after 100 ns it was still 1.6 mV off at tt
* and 2.9 mV at slow_hot, and the measure refused each of the eight runs that ended (run of commit 29588c4).
.param idle=300n settle=300n window_start={idle+settle} window_stop={idle+settle+1u}

* tones in series with the rail
* Every tone makes whole periods in the 1 us window. Their phases keep the sum within 3.75 times
* one tone, 30 mV at 8 mV each, which is small-signal at 1.08 V.
.param tone1=1e6 tone2=2e6 tone3=3e6 tone4=5e6 tone5=7e6 tone6=10e6 tone7=14e6 tone8=20e6
.csparam flo={flo} window_start={window_start} window_stop={window_stop}
.csparam tone1={tone1} tone2={tone2} tone3={tone3} tone4={tone4} tone5={tone5} tone6={tone6} tone7={tone7} tone8={tone8}
vdc supply_a 0 {vdd}
vr1 supply_b supply_a dc 0 sin(0 {ripple_peak} {tone1} 0 0 270)
vr2 supply_c supply_b dc 0 sin(0 {ripple_peak} {tone2} 0 0 300)
vr3 supply_d supply_c dc 0 sin(0 {ripple_peak} {tone3} 0 0 90)
vr5 supply_e supply_d dc 0 sin(0 {ripple_peak} {tone4} 0 0 30)
vr7 supply_f supply_e dc 0 sin(0 {ripple_peak} {tone5} 0 0 90)
vr10 supply_g supply_f dc 0 sin(0 {ripple_peak} {tone6} 0 0 30)
vr14 supply_h supply_g dc 0 sin(0 {ripple_peak} {tone7} 0 0 270)
vr20 vdd supply_h dc 0 sin(0 {ripple_peak} {tone8} 0 0 330)
vddlo vddlo 0 {vdd}

xdut vdd 0 rf_in lo_ip lo_qp lo_in lo_qn if_ip if_in if_qp if_qn vdd 0 0 rx_frontend
xlo vddlo 0 lo_ip lo_qp lo_in lo_qn lo_driver flo={flo} start={idle}

rsource rf_in 0 50
xpad rf_in 0 cparasitic c=150f

cl_ip if_ip 0 1p
cl_in if_in 0 1p
cl_qp if_qp 0 1p
cl_qn if_qn 0 1p

* Keep the project's reltol of 1e-4. With 3e-4 the I and Q responses on one mismatch sample moved
* by up to 9 dB against a run at 3e-5, while 1e-4 stayed within 1 dB.
.save v(vdd) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(xdut.vlo) v(xdut.vcg)
* the step is set by the error control while the lo runs, and the idle lo takes long steps
.tran 100p {window_stop} {window_start} 1n

.control
run
* a 100 ps grid is plenty below 20 MHz and keeps the file small
linearize v(vdd) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(xdut.vlo) v(xdut.vcg)
set wr_singlescale wr_vecnames
wrdata psrr.dat v(vdd) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(xdut.vlo) v(xdut.vcg)
* written last, because numdgt also sets the digits of wrdata
set numdgt=12
print flo window_start window_stop tone1 tone2 tone3 tone4 tone5 tone6 tone7 tone8 > psrr_run.txt
quit
.endc
.end
