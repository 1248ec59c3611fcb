Sumstack model blocks: LNA transconductance, TIA load and LNA compression
.include ../spice/rx_frontend.sp

* stage 1 runs the ac analyses with x held, stage 2 the compression transient
.param stage=1 x_ohms=1m
.csparam stage={stage}
.param frf=2.44e9 lowest_dbm=-50 step_db=2 levels=21
.param settle_periods=4 window_periods=4
.csparam frf={frf}
.csparam levels={levels}
.csparam settle_periods={settle_periods}
.csparam window_periods={window_periods}

vdd vdd 0 {vdd}
vgain gain 0 {vdd}
vlob1 lob1 0 0
vlob0 lob0 0 0

* signal path, wired as in rx_frontend
xcin rf_in rfg cap_cmim w=44.7u l=44.7u
xlg rfg gate ind_q10 l=12n
xls src 0 ind_q10 l=0.35n
xcore vdd 0 gate src x vgn vcg lo_low gain lo_low lo_low lo_low lo_low if_ip if_in if_qp if_qn rx_core
vtank x xt 0
xlx xt xdc ind_q10 l=3.8n
xcx xdc 0 cap_cmim w=57.74u l=57.74u

* bias, wired as in rx_frontend
xbias vdd 0 ibias_n ibias_p ref ilo xtarget bias_cgm
xrep vdd 0 vgn vcga vcg vlo load ref xrep xtarget ilo lob1 lob0 replica
xota vdd 0 load ref vgn ibias_n ota_n
xotb vdd 0 xtarget xrep vcga ibias_p ota_p
xwgn vgn 0 cparasitic c=30f
xwcg vcg 0 cparasitic c=30f
xwlo vlo 0 cparasitic c=30f

* switches off
* The core's v_lo port is held low with the LO pins, so its gate bias resistors
* draw nothing from the replica's v_lo, as in the running chain.
vlo_low lo_low 0 0

* x held at the replica's x behind x_ohms
* The level behind the resistor adds x_ohms times the LNA's DC current, taken
* through a 1e6 s filter, so x sits at v(xrep) at DC while the level stays still at RF.
rx x xr {x_ohms}
vhold xset xr 0
bset xset 0 v=v(xrep) + {x_ohms} * v(dc_amps)
bamps amps 0 v=i(vhold)
rfilter amps dc_amps 1meg
cfilter dc_amps 0 1

* source and pad
* The EMF steps through the levels on zero crossings of the tone, every
* settle_periods + window_periods periods, from lowest_dbm in step_db steps.
.param level_time={(settle_periods + window_periods) / frf}
brf source 0 v={stage - 1} * 2 * sqrt(0.1) * pow(10, ({lowest_dbm} + {step_db} * min(floor(time / {level_time}), {levels} - 1)) / 20) * sin(2 * pi * {frf} * time)
vrf source_ac source dc 0 ac 1
rsource source_ac rf_in 50
xpad rf_in 0 cparasitic c=150f

* test current into one if port
iif 0 if_ip dc 0 ac 0

cl_ip if_ip 0 1p
cl_in if_in 0 1p
cl_qp if_qp 0 1p
cl_qn if_qn 0 1p

.control
set wr_singlescale wr_vecnames
if stage = 1
  op
  let lna_dc_amps = i(vhold)
  let x_v = v(x)
  let vgn_v = v(vgn)
  let xrep_v = v(xrep)
  echo "lna_dc_amps $&lna_dc_amps" > model_lna_op.txt
  echo "vgn_v $&vgn_v" >> model_lna_op.txt
  echo "x_v $&x_v" >> model_lna_op.txt
  echo "xrep_v $&xrep_v" >> model_lna_op.txt

  * short-circuit current into x per volt of emf
  ac lin 1 2.44e9 2.44e9
  wrdata model_lna_g.dat v(source_ac) v(source) v(rf_in) i(vhold)

  * tia load at gain 1 and gain 0
  alter vrf acmag=0
  alter iif acmag=1
  ac dec 20 1e6 200e6
  wrdata model_tia_hi.dat v(if_ip)
  alter vgain dc=0
  ac dec 20 1e6 200e6
  wrdata model_tia_lo.dat v(if_ip)
else
  * rf_in per volt of emf with x loaded as the running switches load it
  ac lin 1 2.44e9 2.44e9
  wrdata model_lna_loaded.dat v(source_ac) v(source) v(rf_in)

  save v(source) v(rf_in) i(vhold) i(vtank) v(vgn)
  * one more period, because the stop time reaches tran with six digits
  let stop_time = (levels * (settle_periods + window_periods) + 1) / frf
  tran 10p $&stop_time 0 10p
  wrdata model_compression.dat v(source) v(rf_in) i(vhold) i(vtank) v(vgn)
  echo "frf $&frf" > model_compression_levels.txt
  echo "levels $&levels" >> model_compression_levels.txt
  echo "settle_periods $&settle_periods" >> model_compression_levels.txt
  echo "window_periods $&window_periods" >> model_compression_levels.txt
end
quit
.endc
.end
