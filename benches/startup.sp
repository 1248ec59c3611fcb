sumstack bias start-up from a vdd ramp
.include ../spice/rx_frontend.sp

.param tramp=1u

* supply ramp from zero
vdd vdd 0 pwl 0 0 {tramp} {vdd}
xdut vdd 0 rf_in lo_ip lo_qp lo_in lo_qn if_ip if_in if_qp if_qn vdd 0 0 rx_frontend

* source, pad and if loads with the lo idle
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
let t108 = ramp*1.08/vfinal
let tstop = ramp + 4u
let tmax = ramp/2000
if tmax < 1n
  let tmax = 1n
end
if tmax > 20n
  let tmax = 20n
end
save l.xdut.xls.l1#branch v(vdd) v(xdut.ref) v(xdut.vgn) v(xdut.vcga)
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

* last exit from the 2 % band
let band = abs(istack - i_final_a) - 0.02*abs(i_final_a)
meas tran t_exit_s when band=0 cross=last
let tstart = (t_exit_s - t108)*1e6
if tstart < 0
  let tstart = 0
end

* the reference must run and neither loop may rest on a rail
let started = 1
if ref_drop_v < 0.1
  let started = 0
end
if v_gn_v < 0.15
  let started = 0
end
if v_cg_v > vfinal - 0.1
  let started = 0
end
if abs(i_final_a) < 1m
  let started = 0
end
if started = 1
  let stackma = i_final_a*1e3
  echo "i_stack_ma = $&stackma"
  echo "t_start_us = $&tstart"
else
  echo "Error: bias not started (reference drop $&ref_drop_v V, v_gn $&v_gn_v V, v_cg $&v_cg_v V, stack $&i_final_a A)"
end
.endc
.end
