sumstack bias start-up from a vdd ramp
.include ../spice/rx_frontend.sp
.include ../benches/lo_driver.sp
.include ../benches/lo_held.sp

.param tramp=1u
.param vstart=0 nb_start=0 lo_swing=0.46 held=1

* supply ramp from zero
vdd vdd 0 pwl 0 {vstart} {tramp} {vdd}
xdut vdd 0 rf_in lo_ip lo_qp lo_in lo_qn if_ip if_in if_qp if_qn vdd 0 0 rx_frontend

* One lo state held at its running levels, which follow v_lo and vdd up the ramp.
* The if ports are tied, so each load carries a quarter of the stack current as it
* does on average while the lo runs, and the lna stays saturated.
xhold vdd 0 xdut.vlo lo_ip lo_qp lo_in lo_qn lo_held swing={lo_swing} held={held}
xrun vdd 0 lo_ip lo_qp lo_in lo_qn lo_running held={held}
rtie_i if_ip if_in 1
rtie_q if_qp if_qn 1
rtie_iq if_in if_qp 1

* The reference core held at zero current for the operating point and let go at
* t = 0, where nothing but the start-up circuit can pull it out. The ramp starts
* there anyway, and the second run holds it there with the supply up.
.param pb_zero=0
.ic v(xdut.xbias.nb)={nb_start} v(xdut.xbias.pb)={pb_zero}

* source and pad
vrf rfs 0 0
rrf rfs rf_in 50
xpad rf_in 0 cparasitic c=150f
cip if_ip 0 1p
cin if_in 0 1p
cqp if_qp 0 1p
cqn if_qn 0 1p

.control
let ramp = @vdd[pwl][2]
let vfinal = @vdd[pwl][3]
let tstop = ramp + 4u
let tmax = ramp/2000
if tmax < 1n
  let tmax = 1n
end
if tmax > 20n
  let tmax = 20n
end

* running gate swing. A first ramp run gives the settled bias, which .ic then
* holds at the final supply while the lo runs for 20 ns, so that the held levels
* of the runs below are the running ones. A plain operating point at the full
* supply fails at the slow corner.
save v(xdut.xbias.nb) v(xdut.xbias.pb) v(lo_ip)
tran $&tmax $&tstop 0 $&tmax
let tend = tstop - 1n
meas tran nb_running find v(xdut.xbias.nb) at=$&tend
meas tran pb_running find v(xdut.xbias.pb) at=$&tend
alterparam vstart = $&vfinal
alterparam nb_start = $&nb_running
alterparam pb_zero = $&pb_running
alterparam held = 0
reset
tran 10p 20n 0 10p
meas tran lo_pp pp v(lo_ip) from=10n to=20n
let swing = lo_pp / vfinal
echo "lo_swing = $&swing"
alterparam lo_swing = $&swing
alterparam vstart = 0
alterparam nb_start = 0
alterparam pb_zero = 0
alterparam held = 1
reset
setplot const

save l.xdut.xls.l1#branch v(vdd) v(xdut.ref) v(xdut.vgn) v(xdut.vcga)
let worst = 0
let started = 1

* first the ramp from zero, then the supply steady from the zero-current state
foreach step 1 2
  set case = ramp
  if $step = 2
    set case = zero
    alterparam pb_zero = $&vfinal
    reset
    alter @vdd[pwl] = [ 0 $&vfinal 1 $&vfinal ]
    let t108 = 0
    let tstop = 4u
    let tmax = 1n
  else
    let t108 = ramp*1.08/vfinal
  end
  tran $&tmax $&tstop 0 $&tmax

  * final state over the last 0.5 us
  let tend = tstop - 1n
  let tavg = tstop - 0.5u
  let istack = i(l.xdut.xls.l1)
  let drop = v(vdd) - v(xdut.ref)
  meas tran i_final_a avg istack from=$&tavg to=$&tend
  meas tran ref_drop_v find drop at=$&tend
  meas tran v_gn_v find v(xdut.vgn) at=$&tend
  meas tran v_cg_v find v(xdut.vcga) at=$&tend

  * last exit from the 2 % band, none where the run starts inside it
  let band = abs(istack - i_final_a) - 0.02*abs(i_final_a)
  let tstart = 0
  if vecmax(band) > 0
    meas tran t_exit_s when band=0 cross=last
    let tstart = (t_exit_s - t108)*1e6
  end
  if tstart < 0
    let tstart = 0
  end

  * the reference must run and neither loop may rest on a rail
  let running = 1
  if ref_drop_v < 0.1
    let running = 0
  end
  if v_gn_v < 0.15
    let running = 0
  end
  if v_cg_v > vfinal - 0.1
    let running = 0
  end
  if abs(i_final_a) < 1m
    let running = 0
  end

  * a bias that has not started is given the whole simulated time after 1.08 V
  if running = 0
    let tstart = (tstop - t108)*1e6
    let started = 0
    echo "bias not started in the $case run: reference drop $&ref_drop_v V, v_gn $&v_gn_v V, v_cg $&v_cg_v V, stack $&i_final_a A"
  end
  let stackma = i_final_a*1e3
  echo "i_stack_{$case}_ma = $&stackma"
  echo "t_start_{$case}_us = $&tstart"
  if tstart > worst
    let worst = tstart
  end
end

echo "started = $&started"
echo "t_start_us = $&worst"
.endc
.end
