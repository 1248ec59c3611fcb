Sumstack LO driver into the four switch gates, with node x and v_lo held at running levels
.include ../spice/rx_core.sp
.include ../benches/lo_driver.sp

.param flo=2.43e9
* The window opens mid-way between I pulses after 16 LO periods, by which the gate bias has settled
* to within 0.01 ps of pulse width, and holds 8 pulses of each phase.
.param settle_periods=16 pulses=8
.csparam flo={flo} settle_periods={settle_periods} pulses={pulses}

vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}

* The lna is off and node x is held at the typical running level, so the on switch carries the
* current of its cg device. v_lo is a copy of the v_lo generator's diode on node x, so the switches
* keep their own threshold against it at every corner.
xcore vdd 0 0 0 x 0 vcg vlo vdd lo_ip lo_qp lo_in lo_qn if_ip if_in if_qp if_qn rx_core
vx x 0 0.28
vcg vcg 0 0.78
idio vdd dio 30u
xdio dio dio x 0 sg13_lv_nmos w=80u l=0.13u ng=16
evlo vlo 0 dio 0 1

xlo vddlo 0 lo_ip lo_qp lo_in lo_qn lo_driver flo={flo}

.save v(lo_ip) v(lo_qp) v(lo_in) v(lo_qn) v(vddlo) i(vddlo)
.tran 10p {(settle_periods + pulses + 1.5) / flo} 0 10p

.control
run
let period = 1 / flo
let opening = (settle_periods + 0.5) * period
let closing = opening + pulses * period
meas tran supply_amps avg i(vddlo) from=$&opening to=$&closing

* Each pulse k of a phase is found after an anchor mid-way through that phase's off time, and its
* half level is taken from that period alone, so a slow drift of the gate bias cancels.
let offsets = vector(4) * period / 4
let width_sums = vector(4) * 0
let centre_sums = vector(4) * 0
let swing_sum = 0
let index = 0
foreach gate lo_ip lo_qp lo_in lo_qn
  let k = 0
  while k < pulses
    let anchor = opening + k * period + offsets[index]
    let anchor_end = anchor + period
    unlet top bottom rise fall
    meas tran top max v($gate) from=$&anchor to=$&anchor_end
    meas tran bottom min v($gate) from=$&anchor to=$&anchor_end
    let half = (top + bottom) / 2
    meas tran rise when v($gate)=$&half rise=1 td=$&anchor
    meas tran fall when v($gate)=$&half fall=1 td=$&rise
    let width_sums[index] = width_sums[index] + fall - rise
    let centre_sums[index] = centre_sums[index] + (rise + fall) / 2 - anchor
    let swing_sum = swing_sum + top - bottom
    let k = k + 1
  end
  let index = index + 1
end

* phases in the order ip, qp, in, qn; each q pulse is due a quarter period after its i pulse,
* which the anchors already hold
let widths = width_sums / pulses
let centres = centre_sums / pulses
let q_width = 1e12 * (widths[1] + widths[3] - widths[0] - widths[2]) / 2
let q_skew = 1e12 * (centres[1] - centres[0] + centres[3] - centres[2]) / 2
let swing = swing_sum / (4 * pulses * v(vddlo)[0])
let supply = -1e3 * supply_amps
let i_width = 1e12 * (widths[0] + widths[2]) / 2
echo "q_width_ps = $&q_width"
echo "q_skew_ps = $&q_skew"
echo "lo_swing = $&swing"
echo "lo_supply_ma = $&supply"
echo "i_width_ps = $&i_width"
quit
.endc
.end
