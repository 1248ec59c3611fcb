noise table of one kit MOS and one rsil, written to noise_table.dat as the noise bench writes its own
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27

vdd vdd 0 1.2
vin source 0 dc 0.5 ac 1
rs source gate 50
xm1 out gate 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
xr1 vdd out 0 rsil w=0.5u l=10u b=0

.control
set sqrnoise
set wr_singlescale wr_vecnames
noise v(out) vin lin 1 10e6 10e6 1
wrdata noise_table.dat all
quit
.endc
.end
