sumstack bias loop gain and phase margin
.include ../spice/rx_frontend.sp
.include ../benches/lo_driver.sp
.include ../benches/lo_held.sp

.param lo_swing=0.46 held=0

* 1 Tohm from every node to ground, about 1 pA at 1 V, far below any bias current here. At ss, -20 C,
* 1.32 V the operating point needed source stepping and named taps of the segmented gate resistors
* as singular, and with the held copy present the running pre-run took 34 ms a time point (8 ms
* without that copy) and ran for over 25 CPU minutes; with the shunts no node is singular and 3 ns
* of the pre-run take 13 s.
.option rshunt=1e12

vdd vdd 0 {vdd}

* These lines repeat the instances of rx_frontend twice, with loop A opened at the ota_n input in
* the first copy and loop B at the ota_p input in the second, and must follow any change there.
* A 1 MH choke closes each opened loop at dc and a 1 F capacitor injects the test signal.

* copy with loop A open
xcina rfa rfga cap_cmim w=44.7u l=44.7u
xlga rfga gatea ind_q10 l=12n
xlsa srca 0 ind_q10 l=0.35n
xcorea vdd 0 gatea srca xa vgna vcga vloa vdd loipa loqpa loina loqna ifipa ifina ifqpa ifqna rx_core
xlxa xa xdca ind_q10 l=3.8n
xcxa xdca 0 cap_cmim w=57.74u l=57.74u
xbiasa vdd 0 ibna ibpa refa iloa xta bias_cgm
xrepa vdd 0 vgna vcgaa vcga vloa loada refa xrepa xta iloa 0 0 replica
xotaa vdd 0 loadopen refa vgna ibna ota_n
xotba vdd 0 xta xrepa vcgaa ibpa ota_p
lopena loada loadopen 1meg
copena loadopen inja 1
vinja inja 0 dc 0 ac 1
xwgna vgna 0 cparasitic c=30f
xwcga vcga 0 cparasitic c=30f
xwloa vloa 0 cparasitic c=30f

* copy with loop B open
xcinb rfb rfgb cap_cmim w=44.7u l=44.7u
xlgb rfgb gateb ind_q10 l=12n
xlsb srcb 0 ind_q10 l=0.35n
xcoreb vdd 0 gateb srcb xb vgnb vcgb vlob vdd loipb loqpb loinb loqnb ifipb ifinb ifqpb ifqnb rx_core
xlxb xb xdcb ind_q10 l=3.8n
xcxb xdcb 0 cap_cmim w=57.74u l=57.74u
xbiasb vdd 0 ibnb ibpb refb ilob xtb bias_cgm
xrepb vdd 0 vgnb vcgab vcgb vlob loadb refb xrepb xtb ilob 0 0 replica
xotab vdd 0 loadb refb vgnb ibnb ota_n
xotbb vdd 0 xtb xopen vcgab ibpb ota_p
lopenb xrepb xopen 1meg
copenb xopen injb 1
vinjb injb 0 dc 0 ac 1
xwgnb vgnb 0 cparasitic c=30f
xwcgb vcgb 0 cparasitic c=30f
xwlob vlob 0 cparasitic c=30f

* one lo state held at its running levels in each copy, and the if ports tied,
* so that each copy's stack sits at its running operating point; the lo runs
* in the first copy alone to give the swing
xholda vdd 0 vloa loipa loqpa loina loqna lo_held swing={lo_swing} held={held}
xruna vdd 0 loipa loqpa loina loqna lo_running held={held}
rtieia ifipa ifina 1
rtieqa ifqpa ifqna 1
rtiea ifina ifqpa 1
xholdb vdd 0 vlob loipb loqpb loinb loqnb lo_held swing={lo_swing}
rtieib ifipb ifinb 1
rtieqb ifqpb ifqnb 1
rtieb ifinb ifqpb 1

* bench source, pad and if loads
rrfa rfa 0 50
xpada rfa 0 cparasitic c=150f
rrfb rfb 0 50
xpadb rfb 0 cparasitic c=150f
cifa1 ifipa 0 1p
cifa2 ifina 0 1p
cifa3 ifqpa 0 1p
cifa4 ifqna 0 1p
cifb1 ifipb 0 1p
cifb2 ifinb 0 1p
cifb3 ifqpb 0 1p
cifb4 ifqnb 0 1p

.control
* running gate swing, then the held state
save v(loipa) v(vdd)
tran 10p 20n 0 10p
meas tran lo_pp pp v(loipa) from=10n to=20n
let swing = lo_pp / v(vdd)[0]
echo "lo_swing = $&swing"
alterparam lo_swing = $&swing
alterparam held = 1
reset

save v(loada) v(loadopen) v(xrepb) v(xopen)
ac dec 40 1k 2g

* loop gain of each opened loop, positive at dc
let ta = -v(loada)/v(loadopen)
let tb = -v(xrepb)/v(xopen)
let maga = db(ta)
let magb = db(tb)
let pha = 180 + cph(ta)*180/pi
let phb = 180 + cph(tb)*180/pi

meas ac a0_a_db find maga at=1k
meas ac a0_b_db find magb at=1k
meas ac fcross_a when maga=0 fall=1
meas ac fcross_b when magb=0 fall=1
meas ac pm_a_deg find pha when maga=0 fall=1
meas ac pm_b_deg find phb when magb=0 fall=1
meas ac tpi_a find maga when pha=0 fall=1
meas ac tpi_b find magb when phb=0 fall=1

let ugfa = fcross_a/1e6
let ugfb = fcross_b/1e6
let gma = -tpi_a
let gmb = -tpi_b
let pmmin = pm_a_deg
if pm_b_deg < pmmin
  let pmmin = pm_b_deg
end
echo "ugf_a_mhz = $&ugfa"
echo "ugf_b_mhz = $&ugfb"
echo "gain_margin_a_db = $&gma"
echo "gain_margin_b_db = $&gmb"
echo "pm_min_deg = $&pmmin"
.endc
.end
