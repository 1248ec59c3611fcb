Sumstack noise figure estimate with the LO held in each of its four states
.include ../spice/rx_frontend.sp
.include ../benches/lo_driver.sp
.include ../benches/lo_held.sp
.param held=0

* the run's RF and LO, whose difference is the IF of the noise runs
.param frf=2.44e9 flo=2.43e9
.csparam frf={frf} flo={flo} fif={abs(frf-flo)}

vdd vdd 0 {vdd}

xdut vdd 0 rf_in lo_ip lo_qp lo_in lo_qn if_ip if_in if_qp if_qn vdd 0 0 rx_frontend

* the running lo for the first 20 ns, whose gate swing sets the held on and off levels about v_lo
xrun vdd 0 lo_ip lo_qp lo_in lo_qn lo_running held={held}

vrf source 0 dc 0 ac 1
rsource source rf_in 50
xpad rf_in 0 cparasitic c=150f

cl_ip if_ip 0 1p
cl_in if_in 0 1p
cl_qp if_qp 0 1p
cl_qn if_qn 0 1p

* held LO levels, open until a state is held
vhold_ip hold_ip 0 0
vhold_qp hold_qp 0 0
vhold_in hold_in 0 0
vhold_qn hold_qn 0 0
rhold_ip hold_ip lo_ip 1e12 noisy=0
rhold_qp hold_qp lo_qp 1e12 noisy=0
rhold_in hold_in lo_in 1e12 noisy=0
rhold_qn hold_qn lo_qn 1e12 noisy=0

* In a held state the whole stack current flows in one TIA. Each IF node is
* tied to its unheld DC level through 1 H, which carries the difference as a
* noiseless DC current and is open at 10 MHz and above.
vrestore_ip restore_ip 0 0
vrestore_qp restore_qp 0 0
vrestore_in restore_in 0 0
vrestore_qn restore_qn 0 0
lrestore_ip restore_ip choke_ip 1
lrestore_qp restore_qp choke_qp 1
lrestore_in restore_in choke_in 1
lrestore_qn restore_qn choke_qn 1
rrestore_ip choke_ip if_ip 1e12 noisy=0
rrestore_qp choke_qp if_qp 1e12 noisy=0
rrestore_in choke_in if_in 1e12 noisy=0
rrestore_qn choke_qn if_qn 1e12 noisy=0

* test current for the load impedance of the on side
itest_ip 0 if_ip dc 0 ac 0
itest_qp 0 if_qp dc 0 ac 0
itest_in 0 if_in dc 0 ac 0
itest_qn 0 if_qn dc 0 ac 0

.control
set sqrnoise
set wr_singlescale wr_vecnames

* the source is rescaled to 290 K outside, because a resistor's own temp parameter reads 27 K high in ngspice
echo source rsource > noise_parts.txt
echo temperature $temp >> noise_parts.txt
echo if_part xdut.xcore.xmix xdut.xcore.xtia xdut.xotb xdut.xrep.xrfc xdut.xrep.xrxb xdut.xrep.xrxc xdut.xrep.xdxt >> noise_parts.txt

* running gate swing
tran 10p 20n 0 10p
meas tran lo_pp pp v(lo_ip) from=10n to=20n
let swing = lo_pp / v(vdd)[0]
echo "lo_swing = $&swing"
set lo_vpp = "$&lo_pp"
echo "lo_vpp_v = $lo_vpp"
alterparam held = 1
reset

* unheld operating point
op
let on_level = v(lo_ip) + 0.75 * $lo_vpp
let off_level = v(lo_ip) - 0.25 * $lo_vpp
set on_value = "$&on_level"
set off_value = "$&off_level"
foreach port ip qp in qn
  alter vrestore_$port dc = v(if_{$port})
  alter rrestore_$port = 1m
  alter rhold_$port = 1m
end

* the ac and noise lines take the frequencies to six digits, and the measure finds them to 1e-6
foreach state ip qp in qn
  foreach port ip qp in qn
    alter vhold_$port dc = $off_value
  end
  alter vhold_$state dc = $on_value
  op

  ac lin 3 $&fif $&frf
  wrdata noise_{$state}_drive.dat v(source) v(if_{$state})
  alter vrf acmag = 0
  alter itest_$state acmag = 1
  ac lin 3 $&fif $&frf
  wrdata noise_{$state}_load.dat v(if_{$state})
  alter itest_$state acmag = 0
  alter vrf acmag = 1

  noise v(xdut.xcore.s_{$state}) vrf lin 1 $&frf $&frf 1
  wrdata noise_{$state}_rf.dat all
  noise v(if_ip,if_in) vrf lin 1 $&fif $&fif 1
  wrdata noise_{$state}_if_i.dat all
  noise v(if_qp,if_qn) vrf lin 1 $&fif $&fif 1
  wrdata noise_{$state}_if_q.dat all
end

* written last, because numdgt also sets the digits of wrdata
set numdgt=12
print frf flo > noise_run.txt

echo The noise figure is an estimate from .noise with the LO held in each state.
echo Its IF part leaves out the LNA, R_g and bias noise near 10 MHz, which the switching moves to the LO frequency.
quit
.endc
.end
