Design notes
============

Each failure met while building the front end is kept here with its cause and its fix. The figures in these notes come from hand runs of scratch decks made while the first cut was built, at the typical corner unless a corner is named, and not from the sign-off run that the README quotes.

Signal path
-----------

LNA match lost inside the stack
   The input match was first tuned with the LNA drain grounded. Inside the stack node x presents about 28 ohm plus the gate wire and rsil capacitance, so the real part of the input fell from 49 to 37 ohm and G_m from 92 to 66 mS. The match was tuned again with one switch held on and the IF level restored, and the added gate-source capacitor was cut from 250 to 100 fF (L_g 9.5 nH, L_s 0.6 nH).

L_x off resonance
   A first L_x of 7 nH was a guess. Node x measures 0.98 pF, which needs 4.4 nH of effective inductance, so L_x is 5.6 nH in series with a 5 pF C_x.

Input Q near 2
   The plan's Q_in of 1.2 needs about 0.54 pF at the gate, and a 250 um device gives 0.25 to 0.30 pF. Q_in is about 2 and the measured G_m is 96 mS. The gain keeps its margin, so the larger Q was kept.

Held switch collapses the IF node
   With one switch held on, the whole stack current flows into one load and the IF node falls to about 0.06 V. Every held-state deck restores the IF nodes to their unheld DC level (the noise bench does it through 1 H chokes, which are noiseless).

LO pulses shortened by the buffers
   The inverter buffers shorten each pulse by about 20 ps, which left a gap between phases. Node x then dipped to 0.195 V at every edge and v_cg had to sit higher. Each ideal pulse in the bench's LO driver is one edge wider than 25 %, which raised the minimum of x to 0.27 V and lowered v_cg at the slow corner from 0.913 to 0.876 V.

LO driver too weak
   Buffers of 2/4 um and then 8/16 um gave only 0.60 V pp at the switch gate at the slow corner. The buffers of the first cut gave 0.82 to 0.89 V pp across the corners, before the coupling capacitor was sized for the gate rating; the driver of the present design is under "LO drive at the slow process and 85 C".

Gain switch too resistive
   A 40 um PMOS in the low-gain branch has about 51 ohm on-resistance, which left a 5.3 dB gain step. It is 120 um (17 ohm) in series with 383 ohm of rsil. The step is 5.6 dB rather than 6 dB because halving R_L also moves the IF pole from 36 to 72 MHz.

Finger count changes the current
   At the same gate voltage a 200 um sg13_lv device carries 3.6 mA with ng = 10 and 2.0 mA with ng = 80, so every size was simulated with its own ng.

Switch gates over the rating at slow, cold and high supply
   At ss, -20 C and 1.32 V with lob1:0 = 11 the switches' gate-bulk peak reached 1.81 V once the first pulse after an idle LO was counted (1.68 V in steady state), against the 1.5 V that the design allows and the model card's 1.6 V. v_lo follows x + V_th, which is highest at the slow process and cold, while the gate swing grows with the LO buffers' supply through the fixed coupling capacitor, and the first pulse after an idle LO rises a whole swing above v_lo. The coupling capacitor now gives a swing of about 0.48 of the LO supply (0.67 before), the switches are 120 um wide (80 before) to keep their on-drop, and loop B's new target sits lower at the slow process. The peak at that crossing is 1.45 V with the first pulse (chain run of commit cecdff9 with ``--corner slow --at vdd=1.32 --at temp=-20 --at lob1=1 --at lob0=1``), and the row gate_rating_bulk holds it.

No room for the LNA at the fast corner
   Loop B's target was an NMOS diode at 5 uA on 0.1 V of rsil, so it fell with V_th from 0.33 V at the slow corner to 0.23 V at the fast one, while the LNA's V_DSAT rose. While running, the LNA's V_DS less V_DSAT dipped to -19 mV at the fast corner. The target is now a PTAT part (10 uA of reference current in rsil) plus 0.39 of a diode's V_GS taken by a divider, 0.25, 0.29 and 0.33 V at slow, typical and fast. The CG devices are 640 um wide (480 before), which frees about 15 mV for the CG devices at ff, 85 C and 1.08 V, where the stack has the least room. The least margin of the LNA is now 66 mV (slow process, 1.32 V, -20 C, lob1:0 = 11), and the CG devices keep 34 mV at ff, 85 C, 1.08 V at -60 dBm.

Compression lost at node x at the slow corner
   Referred to the source, the gain at -28 dBm fell 1.21 dB at the slow corner. At -28 dBm the LNA's RF current is about half of its 2.3 mA bias at slow, so the input impedance of the switches and CG devices at x rises, and x swings 2.14 dB more than the input, up to 44 mV. The extra swing diverts current into the shunts at x and, through C_gd, pulls the input match off by 0.38 dB. The LNA's own current stays linear (its source current moves 0.05 dB against the source), and neither 45 mV more room at x nor 12 % more stack current moved the figure by more than 0.03 dB. The switches are now 240 um (ng = 48), twice their former 120 um, and the LO coupling capacitor 13 um instead of 8.8 um to keep the gate swing. With switches of 1.5 times the width and the old capacitor the gate swing fell and the figure reached only -0.89 dB. The source-referred change at slow is now -0.686 dB (tt -0.158 dB, fast -0.362 dB, ``signoff sim`` of the compression bench on commit 817035e). The crossings read -0.50 dB at ss, -20 C, 1.08 V with bcs passives and -0.55 dB at tt, 1.08 V on the circuit before the reduction fix. The gain fell by about 0.7 dB at tt and slow, S11 by 1.0 to 1.4 dB at every corner, and the power at ff rose by 0.14 mW.

Room at the low-supply crossings
   The switch off level missed 0.1 V at ff and tt, 85 C, 1.08 V, at ss, -20 C, 1.08 V with bcs passives and at tt with lob1:0 = 11, the LNA kept 45 mV at ss, -20 C, 1.08 V with bcs passives, and the CG devices 38 mV at ff, 85 C, 1.08 V (27.5 mV with the ripple on). v_lo follows the replica's x + V_th while the gate swing follows the supply, and loop B's target rose 95 mV from slow to fast, which starved the CG devices in their off phase when hot. The wider switches now drop about 35 mV less than the replica's switch, which lifts the stack's x over the replica's, the v_lo diode is 50 um instead of 40 um (about 10 mV lower), and the target divider (42 and 39 kohm) lets the target diode clamp when hot, so the target rises 68 mV from slow to fast. The off level now reads 0.117 V at ff, 85 C, 1.08 V and 0.105 V at ss, -20 C, 1.08 V with bcs passives, and 0.0999 V at tt, 85 C, 1.08 V, a miss that is listed. The LNA keeps 64 mV and the CG devices 67 mV at those crossings. The gate peak at ss, -20 C, 1.32 V with lob1:0 = 11 rose from 1.447 V to 1.477 V, which leaves 23 mV of the 1.5 V rating, because the off level and the gate peak trade against each other through the coupling capacitor.

LO drive at the slow process and 85 C
   At ss, 85 C and 1.08 V, a corner that no run held until the locked limits added slow_hot, the bench's driver of two inverters (l = 0.3 and 0.26 um) could not settle within the 100 ps pulse. Its output peaked at 0.67 V of 1.08 V, the swing at the switch gate fell to 0.20 V pp, and with the layout allowance the chain read 13.19 dB and an off level of 0.043 V (review of commit 80e9345). Wider stages did not mend it (0.28 V pp at twice and 0.34 V pp at four times the width, pre_layout=1), because the long devices' slew set the swing, while both stages at l = 0.13 um gave 0.58 V pp. The driver is now one inverter a phase, so that each edge passes one device: a PMOS of 200 um at l = 0.26 um, which starts the pulse, and an NMOS of 96 um at l = 0.13 um, which ends it. The PMOS keeps the longer length because the kit's 2 nm length sigma moves its drive by 0.55 % there against 1.7 to 2.2 % at 0.13 um, and the NMOS moves 0.3 % at either length. The source phases are low while their pulse is on, and their duty is 0.288 because the inverter shortens each pulse by about 15 ps. A 19 um cap_cmim couples each phase, and a 17 um cap_cmim shunts each gate to vss. The gate's capacitance grows with its overdrive and the process while the coupling MIM follows the cap corner, so the coupling alone gave 0.42 to 0.55 of the LO supply over the corners, and the shunt, which follows the same corner, holds the swing within 10 % of its tt fraction. The v_lo diode is 80 um (16 fingers) instead of 50 um, about 25 mV lower, for the gate rating on the larger swing. Chain runs without mismatch on the design of commit d90c05f (``signoff sim signoff/rx.toml chain --samples 0``, one corner a run) read:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Gain, I / Q
        - Swing over the LO supply
        - On / off level
        - Off level under x + V_th
        - LO supply current
      * - tt
        - 23.84 / 23.83 dB
        - 0.504
        - 1.121 / 0.516 V
        - 0.234 V
        - 7.30 mA
      * - slow
        - 23.09 / 23.09 dB
        - 0.552
        - 1.160 / 0.564 V
        - 0.224 V
        - 6.84 mA
      * - slow_hot
        - 25.47 / 25.47 dB
        - 0.542
        - 1.150 / 0.564 V
        - 0.238 V
        - 6.74 mA
      * - fast
        - 24.50 / 24.50 dB
        - 0.455
        - 1.066 / 0.466 V
        - 0.230 V
        - 7.81 mA

   At ss, -20 C, 1.32 V with lob1:0 = 11 the gate peak reads 1.430 V against the 1.5 V rating (1.477 V before), and the off level 0.170 V. The LO supply current is what the SoC's LO chain pays to drive the four gates through the divider. An estimate from the sizes, not a run, gives about 0.6 pF a phase (the coupling MIM in series with the gate and the shunt, and the inverter's own drains) swung over the LO supply at 2.43 GHz, about 7 mA for the four phases at 1.2 V.

CG room at 85 C and 1.08 V
   On the new LO drive the CG devices kept 25.0 mV at ff, 85 C, 1.08 V and 48.7 mV at tt, 85 C, 1.08 V, against 50 mV. Their least room falls at the end of a device's off phase, when the off device has pulled its source up towards v_cg less V_th and the switch's turn-on edge kicks it up through the gate-drain overlap, and the larger swing kicks it further. Four changes of the replica were run side by side at both crossings (scratch copies of the working tree before commit d90c05f, one chain run each):

   .. list-table::
      :header-rows: 1

      * - Change
        - CG room, ff / tt, 85 C, 1.08 V
        - LNA room, ff / tt
        - Gain at tt, 85 C, 1.08 V
      * - none
        - 25.0 / 48.7 mV
        - 84.6 / 91.8 mV
        - 24.97 dB
      * - loop B's clamp resistor 33 instead of 42 kohm (target about 15 mV lower when hot)
        - 41.4 / 62.6 mV
        - 69.1 / 78.8 mV
        - 24.95 dB
      * - loop A's reference drop 5 % lower (about 4 % less current)
        - 43.7 / 67.0 mV
        - 87.4 / 94.3 mV
        - 24.86 dB
      * - both
        - 60.0 / 80.8 mV
        - 71.9 / 81.3 mV
        - 24.84 dB
      * - clamp resistor 28 kohm alone
        - 52.3 / 71.8 mV
        - 58.8 / 70.2 mV
        - 24.91 dB

   Both changes together are kept, because the clamp alone would take the LNA's room at ff, 85 C, 1.08 V towards its own 50 mV. The stack current at tt is now 3.00 mA (3.13 mA before) and the gain at tt 23.84 dB (23.99 dB). The row cg_headroom_hot_low holds the tt, 85 C, 1.08 V crossing, which only ``make crossings`` ran before.

Bias
----

v_lo settling after the LO starts
   When the LO starts, the coupling capacitors pump their new charge into v_lo, and the switch gates leak while they are on. v_lo had about 20 kohm of source resistance on its 5 pF, so it fell by 30 mV with a time constant near 100 ns, and the chain's window opened before it had settled. The v_lo diode now runs at 30 uA behind a 1 kohm filter, and v_lo settles in about 10 ns. Its drift across the chain's window is 0.4 to 0.9 mV at the three corners and 3.4 mV at the slow process with 1.32 V and lob1:0 = 11, where the step resistors add to the source resistance. The row bias_settled holds it at the corners.

   On the LO drive of commit d90c05f (one inverter a phase with a shunt capacitor at each gate) the drift at the slow process with 1.32 V, -20 C and lob1:0 = 11, the run of gate_rating_bulk, is 6.55 mV (v_lo 0.8324 V over 100 to 200 ns, 0.8258 V over 200 to 300 ns), and the row bias_settled_lob11 holds that run to the 2 mV of bias_settled. A run of the same chain with its window moved to 300 to 700 ns (``signoff sim signoff/rx.toml chain --corner slow --samples 0 --at vdd=1.32 --at temp=-20 --at lob1=1 --at lob0=1 --at ripple_vpp=0 --at window_start=300n --at window_stop=700n`` in a scratch clone of commit 9687b9b) read v_lo 0.8239 and 0.8236 V over its two halves, a drift of 0.35 mV. v_lo therefore settles from the LO's start with a time constant near 70 ns at this code, against about 25 ns at lob1:0 = 00: the two step resistors (about 1.3 and 2.7 kohm) triple the source resistance of the roughly 10 pF that v_lo carries (its 5 pF filter and the four gate networks behind their 5 kohm bias resistors). A smaller filter capacitor alone shortens the time constant less than it raises the start-up bump, by the estimate of these figures, and steps in the diode's current density in place of series resistors would lower the source resistance but move the replica's current and the gate rating. The receiver's running state at this code is reached about 300 ns after the LO starts, so the run that holds the gate rating, the LNA's room and this drift at lob1:0 = 11 now opens its window at 300 ns and closes it at 500 ns, while the peak gate voltages are still read from t = 0, the first pulse after the idle LO included. In that run (the same command with ``--at window_start=3e-7 --at window_stop=5e-7``, scratch clone of commit 9687b9b with the rows changed) the drift reads 0.44 mV, the gate peaks 1.4303 V against the bulk and 1.1527 V against the source, as over the earlier window, and the LNA's room 123.4 mV. The README gives the settling after the LO starts.

Replica current raised by the v_lo diode
   The v_lo diode's current returns through the replica's LNA, so at 30 uA it raised the stack current by 10 %. Loop A's reference drop was lowered to match (12.4 kohm instead of 14 kohm at 20 uA).

Replica currents not delivered
   The reference and v_lo currents first did not reach their nodes, and the reference node sat at vdd. The port lists of replica and bias_cgm were corrected.

Loop A amplifier gain
   ota_n had 21 dB of open-loop gain because its input pair went into triode with the inputs near vdd - 0.3 V. Wider PMOS loads (W/L of 40) raised it to 55 dB.

Mirror output resistance
   The mirror outputs ran 18 % high and moved 3.4 % with the supply, because sg13_lv has a low output resistance even at L = 8 um. Cascodes on the core mirror, the reference sink and the target source cut the stack's supply shift to about 1 %.

Reference voltage above U_T ln 8
   The reference's delta V is 61 mV at typical and 80 mV at the fast corner, against 54 mV for U_T ln 8. A sweep of current density showed that this comes from the device model, not from moderate inversion, so R was sized by simulation.

Start-up on a 100 us ramp
   With a loop B target of vdd/4 the idle-LO stack current moved 3 % over the 1.08 to 1.32 V part of the ramp, and the 100 us ramp read 10.9 us at the fast corner. The target is now 5 uA through rsil and an NMOS diode (0.33, 0.28 and 0.23 V at slow, typical and fast), which does not follow vdd. This departs from the plan. Its cost is a low node x at the fast corner (0.21 V while running).

Loop A gain margin
   The gain margin of loop A was 6 dB because its loop gain flattened near -9 dB above 50 MHz, through feed-forward across the nulling resistor with a high-g_m input pair. A 4/4 um input pair and a 3 pF Miller capacitor give 11 to 15 dB of gain margin and 76 to 79 degrees of phase margin.

LO bias steps
   NMOS shorting switches could only step v_lo downward, so the nominal had to carry the whole +120 mV range. PMOS switches with their bulk on their source now step it upward from a nominal near x + V_th.

Start-up device not exercised
   The reference starts in simulation without its start-up device, because its loop gain at zero current is 8. No bench can show that the start-up device is needed. The start-up bench still fails when the reference does not run.

Stack current over corners
   The constant-gm reference moves as delta V / R, so the stack runs at about 2.4 mA at the slow corner and 3.8 mA at the fast one (-20 % and +26 %). The plan relies on this law to keep G_m R_L constant. The power row at the fast process corner is the one that it threatens.

Mismatch
--------

I/Q mismatch by device group
   Mismatch was switched off by group in scratch copies of the deck that `signoff sim signoff/rx.toml chain --corner tt --samples 10` wrote at commit b820f90 (seeds 1 to 10, reltol = 1e-4). A switched-off device got mm_ok = 0 and a grounded dummy of the same kit device with mismatch on, so every other device kept its draw. Only the switched-off devices drawn before the last device left on need a dummy, and dummies on every device doubled the run time. The bench's LO driver carried 93 % of the I/Q gain variance and 85 % of the phase variance, and the CG devices carried nearly all of the core's share.

   ==========================  ==========  ===========  ===============  ================
   Group                       Gain share  Phase share  Gain, 3 sigma    Phase, 3 sigma
   ==========================  ==========  ===========  ===============  ================
   every device on             100 %       100 %        1.12 dB          -5.53 deg
   LO driver (off)             93 %        85 %         -0.31 dB (off)   -1.85 deg (off)
   CG devices (alone)          7.7 %       12.4 %       -0.31 dB         -1.86 deg
   switches, gate resistors    0.9 %       1.7 %        -0.10 dB         0.74 deg
   R_L and C_L                 0.5 %       1.2 %        -0.11 dB         0.54 deg
   LNA, R_g, C_in, C_x         0.7 %       0.9 %        -0.12 dB         -0.59 deg
   bias, replica and loops     0.8 %       1.2 %        -0.11 dB         0.56 deg
   low-gain PMOS and resistors 0.2 %       1.0 %        -0.08 dB         -0.54 deg
   ==========================  ==========  ===========  ===============  ================

   A 3 sigma figure is the mean plus or minus three sample sigmas, as the sign-off states it. The driver's row is the run with the driver's mismatch off, every other row the run with only that group on (the low-gain group from seeds 1 to 9). Groups that hold no matched pair still read about 0.1 dB and 0.6 degree, which is the spread that any small disturbance of the run gives these figures.

I/Q mismatch on the single-inverter LO drive
   With the LO driven by one inverter a phase and a shunt capacitor at each gate (commit d90c05f) and the extracted core with the layout allowance, the mismatch rows were run as the sign-off runs them, 10 seeds with the 20 mV ripple on (``signoff sim signoff/rx.toml chain --corner slow --samples 10 --at ripple_vpp=0.02 --at gain=1 --at lob1=0 --at lob0=0``, and the same at tt with vdd = 1.2 and temp = 27 pinned, in a scratch clone of commit 9687b9b). Mean and 3 sigma: I/Q gain -0.183 to +0.214 dB at tt and -0.196 to +0.262 dB at slow, I/Q phase -1.63 to +1.38 degrees at tt and -2.85 to +2.29 degrees at slow. The gain now keeps 0.24 dB of margin at slow, against -0.583 to +0.626 dB before. The phase at slow keeps only 0.15 degree: its samples spread from -1.48 to +1.17 degrees, and the next change of the drawn core (the quads of R_L and C_L) must be judged against it. A first run of the slow samples with vdd = 1.2 and temp = 27 pinned by mistake (ss at 1.2 V and 27 C) read -2.04 to +1.74 degrees; it is not the slow corner and is not quoted elsewhere.

Minimum-length devices on timing and splitting paths
   The kit's MOS mismatch includes a length sigma of 2 nm that does not shrink with area. At 0.13 um it moves the drive current of an sg13_lv PMOS by 2.2 % and of an NMOS by 0.3 %, and at 0.26 um by 0.65 % and 0.3 % (operating points at a gate voltage of 1.2 V). It also moves the gate voltage of a CG device at 3 mA by 1.7 mV at 0.13 um and by 0.35 mV at 0.26 um, because the reverse short-channel effect is steep near the minimum length. The first cut's driver inverters and CG devices were all at 0.13 um.

LO driver
   The bench's LO driver stands for the SoC's LO chain. Its ideal 25 % phases are the product of two tanh edges of the LO phase (40 ps, 10 to 90 %), so the source has no breakpoints. Two inverters follow, the first at l = 0.3 um (32/16 um) and the output stage at l = 0.26 um (64/32 um). With the first cut's series cap_cmim of 13.3 by 13.3 um the pulses at the switch gates were 104.7 ps wide at half swing (105.5 ps in the first cut), the on level 1.300 V (1.369 V) and the swing 0.837 V pp (0.841 V). The capacitor is now 8.8 by 8.8 um for the gate rating (see above). Over seeds 1 to 10 with the driver's mismatch alone, the Q pulses differ in width from the I pulses by 0.79 ps (sigma) and are skewed by 0.33 ps, against 1.46 and 1.41 ps for the first cut's driver.

   The first stage carries most of the width error because its edges are the slowest in the chain. A stronger first stage cut the error further but kicked the output node below ground and raised the gate swing over the first cut's, so it was not kept.

   The LO input requirement follows from two chain runs at tt on the extracted core with the driver's q_width and q_skew parameters (scratch copy with the design of commit d29f20b, 2026-12-23). Q pulses 2 ps wider than the I pulses moved the I/Q gain by -0.20 dB and the phase by 0.27 degree, and both Q pulses 2 ps late moved the phase by 0.96 degree and the gain by 0.03 dB. That is -0.10 dB and 0.13 degree for each picosecond of width and 0.48 degree for each picosecond of skew. The skew moves the phase by only about half of its share of the LO period, because the current passes from one switch to the next where their gate voltages cross, and delaying one of two edges of the same slope moves their crossing by half the delay. A width difference of at most 1.5 ps and a skew of at most 2 ps (3 sigma) therefore take 0.15 dB and 1.0 degree, about a third of each row's limit, and leave the rest to the core's own mismatch.

DC offset read as I/Q mismatch
   A pulse width difference within an I or Q pair unbalances the DC currents of its two TIAs (about 2.9 mV of IF offset per picosecond, from 3 mA, 400 ohm and the 411.5 ps period). The offset follows the stack current, which is still settling when the window opens at 50 ns, and a drift in a window of one IF period reads as part of the 10 MHz tone. First-cut seed 7, run to 350 ns, reads an I/Q gain of 0.77, 0.16, 0.33 and 0.12 dB in the windows from 50, 100, 150 and 250 ns, while its offsets are 4.5 mV on I and 7.3 mV on Q. The measured sensitivities to pulse width and skew account for about 0.28 dB of the first cut's 1.12 dB, so most of the driver's share of the gain variance is this drift.

Solver tolerance of the chain
   With the breakpoint-free LO drive a looser reltol was tried on mismatch seeds 2 and 9, with and without the 20 mV ripple, against reltol = 1e-4. The I/Q figures moved by up to 0.87 degree at 2e-4 and by up to 0.30 dB and 1.03 degrees at 3e-4, which is more than a tenth of their margins. chgtol = 1e-13 saved no time and moved them by 0.17 dB and 1.3 degrees, and trtol = 20 moved the nominal gain by 0.2 dB. The chain keeps the project's reltol = 1e-4, and a run at tt costs about 112 CPU-s against 155 s with the pulse drive.

CG device length
   CG devices of 320/0.26 um (32 fingers) with a replica CG device of 20/0.26 um read 0.27 dB and -0.84 degree (3 sigma, tt, seeds 1 to 10, scratch runs on the first cut's core with the new driver) against 0.40 dB and -0.91 degree with 480/0.13 um. The change was not made. With v_lo settling in 10 ns the drift of the offsets no longer reads as I/Q mismatch, and the drawn core with 640/0.13 um CG devices reads -0.13 dB and 1.17 degrees (3 sigma of the 10 samples, extracted, ``signoff sim signoff/rx.toml chain --corner tt --samples 10`` at commit 6b01d82), while a longer CG device would have taken the room that the fast corner at 1.08 V needs (its saturation voltage rises with L at the same width).

Benches
-------

Static benches with the LO ports floating
   s11, stability and startup left the LO ports to their bias, so all four switches sat at v_lo, node x fell to 0.155 V at tt and the LNA was in triode, a state the receiver never runs in. These benches now hold one LO state at the running chain's gate levels (v_lo + 0.39 vdd on, v_lo - 0.13 vdd off, which draws no net current from v_lo) and tie the four IF ports, so each load carries a quarter of the stack current as it does on average. S11 at tt went from -12.7 dB to -19.2 dB. In a running chain at tt the reflected wave at rf_in gives -20.1 dB at 2.44 GHz, against -22.6 dB from the held state at the same frequency (chain and s11 runs of commit cecdff9). On the extracted core of commit d29f20b the running chain at tt gives -26.4 dB at 2.44 GHz (the chain run of ``signoff sim signoff/rx.toml chain --corner tt --samples 10``, nominal sample), against -22.0 dB from the held state in the sign-off run, and at the six crossings of ``make crossings`` the two agree within 7 dB, every one below -18 dB.

Start-up that could not fail
   With the start-up device removed the reference still started, because a supply ramp kicks the beta multiplier out of its zero-current state (its loop gain there is about 8). The startup bench now also starts each run once more from the zero-current state with the supply up, with the reference's two gate nodes held there for the operating point and let go at t = 0. Without the start-up device the reference stays at zero current and the row reads 4 us; with it the stack current settles in 0.69 us at tt and 1.48 us at the slow corner.

Gain against the source EMF
   The rows take the gain against the 2.44 GHz part of v(rf_in), as the specification defines it. The chain also prints the gain against half the source EMF (cg_i_emf_db, cg_q_emf_db), which reads 0.76 dB lower at tt and 1.05 dB lower at ff, 85 C, 1.08 V, because the input match is not perfect.

Settling of the chain
   On an early IP the chain had not settled at 100 ns. The gain differed by 0.5 dB between the two halves of the window, and the leakage read as a -34 dBc spur with no ripple. On the current IP a 50 to 150 ns window agrees with a 100 to 300 ns one within 0.02 dB of gain and 0.2 degrees of phase.

Transient tolerance
   Loosening the transient tolerance from reltol = 1e-4 to 1e-3 halves the CPU time of the chain, but moves the I/Q gain by 0.1 dB and the I/Q phase by 0.7 degrees, and trapezoidal integration moves the gain by 1 dB. Every bench therefore keeps gear integration at reltol = 1e-4, and the windows were shortened instead.

Supply rejection read before the bias settled
   With the LO and the eight ripple tones both starting at t = 0, v_lo moved by 1.15 mV across a window opened at 100 ns (tt and mismatch samples 1 and 2), against the 0.3 mV that the measure allows, and with no ripple it did not move. The ripple shifts the bias by rectification, and that shift takes about 200 ns to settle. The bench now runs the ripple for 300 ns with the LO idle, which costs the solver little, then starts the LO and opens the 1 us window 100 ns later. At tt v_lo then moves by -0.095 mV across the window, and the rows read 54.4 dB at tt and 56.5 and 46.5 dB on mismatch samples 1 and 2 (``signoff sim signoff/rx.toml psrr --corner tt --samples 2`` in a scratch copy of the working tree on 2026-12-23).

Supply rejection window on the present LO drive
   In the ``.ci/run`` of commit 29588c4 the psrr measure refused every run it had finished (tt, slow, slow_hot, fast and tt samples 1 to 4): v_lo moved by -1.09 to -2.47 mV over the window against the 0.3 mV it allows, because on the one-inverter LO drive with its shunt capacitors v_lo still settles when the window opens 100 ns after the LO starts. A fit of v_lo with the eight tones and one exponential gives a time constant near 60 ns at tt and slow_hot, and 1.6 and 2.9 mV left at the window's start, so 200 ns more leaves about 0.06 and 0.10 mV. The LO now runs 300 ns before the window opens, which costs each psrr run about a sixth more. psrr rows on the present design come from the run named in the README.

LO start as a step
   The first idle-LO bench switched the driver's phases on with a step at an eighth of a period. One phase is always partly on in a 25 % four-phase LO, so the step was 0.45 V, and on mismatch sample 1 the solver stopped there with "timestep too small". The phases now swell to their full level over about 1 ns before the start time, through a tanh envelope that is within 1e-5 of one from t = 0 in the benches that start the LO at once.

Measures at fixed frequencies
   The measures first read the RF at 2.44 GHz, the IF at 10 MHz, the spurs at 40, 50 and 60 MHz, the eight supply tones and every window as constants of their own. A chain run at 2.405 and 2.395 GHz therefore read 45.04 dB at tt from an RF input with no tone at 2.44 GHz, and its row was met. Each deck (chain, compression, noise, psrr) now writes its frf, flo, ripple period, tones and windows into a run file, and its own .meas lines take the same parameters. A measure fails when the file is missing, garbled or incomplete, when a window holds a broken number of periods of a tone that it reads or of the LO, and when v(source) is not a tone at frf. The run at 2.405 GHz now fails on its window (239.5 LO periods), and over a 200 ns window it reads 25.00 dB at tt. The model's block decks and their derivation still read 2.44 GHz and 10 MHz as constants, which is listed in ``signoff/pending``.

Compression referred to rf_in
   The compression figure divided the IF tone of each window by the tone at rf_in in that window, so the input match's own compression cancelled out of it. At the slow corner v(rf_in) sits 0.205 dB below half the EMF at -60 dBm and 0.582 dB below at -28 dBm. The figure is now the gain change against half the source EMF, read from v(source) in each window, and the rf_in-referred change is printed beside it. At slow it reads -1.21 dB against -0.83 dB, which misses the specification's 1 dB (listed in ``signoff/pending``). The bench also prints the least V_DS over V_DSAT of the LNA and of the four CG devices and the minimum of node x over the -28 dBm window. At slow the LNA reaches -0.5 mV and x falls to 0.160 V, so the LNA leaves saturation at the bottom of the swing of x, while the CG devices keep 0.26 V.

CG headroom of one device
   The chain's CG headroom read xmip alone. It is now the least of the four CG devices (xmqn is lowest, 0.293 V against 0.296 V at tt), and the rows cg_headroom and cg_headroom_fast_low hold it. At ff, 85 C, 1.08 V it reads 37.9 mV against 50 mV (chain run on the design of commit 0064836), which is listed in ``signoff/pending``.

Held LO levels above the running ones
   The held-LO benches (s11, noise, stability, startup) held the on level at 0.52 of vdd, while the running chain measures a gate swing of 0.462 of vdd at tt, 0.420 at slow and 0.421 at fast, so the held on level was 68 to 103 mV too high. Each of these decks now runs the bench's LO driver for 20 ns first, with the held sources open, takes the swing over the last 10 ns (it settles within 10 ns, 0.4625 over 10 to 20 ns and 20 to 40 ns alike at tt), prints it as lo_swing and holds that swing. The start-up bench takes the bias for that run from the end of a first ramp run, because a plain operating point at the full supply fails at the slow corner. In ``signoff sim`` runs before and after the change on the design of commit 0bc62e2, S11 moved from -20.84 to -21.52 dB at slow, the least phase margin at slow by less than 0.1 degree and the start-up times at slow and tt by less than 0.01 us. S11 at fast reads -15.02 dB.

Copies of the front end in the benches
   The stability bench and the model's block decks repeat rx_frontend's instances, to open a loop or to cut the chain into blocks. When the input network was sized again on the layout allowance (L_g = 12 nH, L_s = 0.35 nH, L_x = 3.8 nH), these copies kept L_g = 11.5 nH, L_s = 0.45 nH and L_x = 4.6 nH, and the stability bench at ss, 85 C, 1.32 V stopped with "timestep too small" in its running pre-run (``make crossings`` on the design of commit d90c05f). The copies now carry rx_frontend's values, the same bench there reads 91.5 degrees, and tests/test_frontend_copies.py holds every copy's DC blocks and inductors to rx_frontend's.

Tone fitted with a level and a ramp
   The chain's measure read each IF tone over one IF period with no ramp term, while the IF outputs still drifted when the window opened: in the slow mismatch samples the differential Q output moved by up to 0.35 mV across the window against a tone of about 4.6 mV. Each tone is now fitted by least squares together with a level and a ramp (benches/ifmeasure.py, ``fit``), the IF's second and third harmonics and the LO's first four harmonics are fitted beside it, and the chain prints the ramp of each output (if_ramp_i_mv, if_ramp_q_mv). One IF period can't tell a ramp from the IF's harmonics, so the chain's window is now 100 to 300 ns, two IF periods, and the measure refuses a window of less than two. The loops settle with a time constant of about 90 ns after the LO starts (loop A's current and v_cg move until about 300 ns), which a smaller v_cg filter resistor (2.5 kohm), a smaller reference capacitor (0.6 pF) and half of ota_n's Miller capacitor did not shorten in scratch runs. bias_drift_mv, from the two halves of the window, read 0.88, 1.86 and 1.33 mV at slow over 50 to 150, 50 to 250 and 100 to 300 ns, and 1.12, 1.26 and 1.08 mV at tt. The tests hold a tone on a ramp of each sign with known answers.

Stability pre-run at ss, -20 C, 1.32 V
   In the first run of ``make crossings`` on the design of commit d90c05f the stability bench at ss, -20 C, 1.32 V did not end: its operating point needed source stepping and named taps of the segmented gate resistors as singular, and its running pre-run took 34 ms a time point against 3.4 ms at tt. It had run for over 25 CPU minutes when it was stopped. Scratch copies of its deck showed that the held copy of the front end causes it (without that copy a time point took 8 ms), and that 1 Tohm from every node to ground (``.option rshunt=1e12``, about 1 pA at 1 V) leaves no node singular and runs 3 ns of the pre-run in 13 s. The bench now carries that option; the crossing then read 89.7 degrees. ngspice has no limit on a run's count of time points, so such a run is found only by its time; ``signoff`` stops a bench run after its time limit (30 minutes unless the bench sets another) and fails it.

Sign-off CPU time
   The transient benches spend 86 % of their CPU time evaluating the device models (ngspice's load time), and their time step is set by the error control at the LO edges, with a third of all steps rejected. Runs of the first 60 ns of the chain at tt on the extracted core showed which options move the step count. A larger maximum step, more iterations per step (itl4), a looser abstol or vntol and a higher integration order left it unchanged. Each attempt that did move it was held to the rule that a figure moves by less than a tenth of its margin.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - CPU
        - Figures against the reference
        - Kept
      * - reference: gear, reltol = 1e-4
        - chain 190 s, psrr 1517 s at tt (scratch runs)
        - 
        - yes
      * - reltol = 2e-4, chain
        - 22 % fewer steps
        - I/Q phase moved by up to 0.87 degree on seeds 2 and 9 of an earlier core
        - no
      * - chgtol = 1e-13
        - 24 % fewer steps
        - I/Q figures moved by 0.17 dB and 1.3 degrees on an earlier core
        - no
      * - trapezoidal integration with chgtol = 1e-13, chain
        - 108 s
        - I/Q phase 0.42 and 1.15 degrees on samples 1 and 2 against -0.25 and -0.18 degrees
        - no
      * - trapezoidal integration with chgtol = 1e-13, psrr
        - 894 s
        - 53.6, 52.4 and 46.0 dB at tt and on samples 1 and 2 against 54.4, 56.5 and 46.5 dB
        - no
      * - psrr window of 0.5 us, tones fitted by least squares
        - half
        - off by 30 to 70 dB at 1 MHz on the seven stored runs of an earlier bench, because the differential offsets of a sample and half a period of the lowest tone can't be told apart
        - no
      * - ideal LO edges of 80 ps in place of 40 ps
        - 25 % fewer steps
        - not run further, because it moves the pulse widths and the LO input requirement
        - no
      * - trtol = 14 in place of ngspice's 7, chain at tt with the ripple on, on the design of commit 9687b9b
        - 399 s against 453 s, 12 % less, both runs side by side on a loaded machine
        - I/Q phase 0.175 against 0.040 degree, spur -48.5 against -51.7 dBc, gain +0.008 dB; the phase moves by more than a tenth of the margin that the mismatch rows leave (about 1.2 degrees at tt)
        - no

   The sign-off therefore keeps gear integration at reltol = 1e-4 in every bench, and psrr's 19 runs took 489 of the 641 CPU minutes of the .ci/run of commit d29f20b.

   On the design of commit d90c05f, with the chain's window at 100 to 300 ns for the tone fit with a ramp, the extracted devices with the kit's layout allowance and the slow_hot corner in the locked limits, the whole sign-off no longer fits CI. In the ``.ci/run`` of commit 29588c4 in a clean clone (2026-12-24, 8 cores, nothing else running for its first hour) the chain's 28 runs of the locked rows took 376 to 862 s each and 254 minutes in all, and psrr's runs 1177 to 1700 s each, and the runs had reached only psrr's ninth run at 60 minutes. By those times the whole comes to about 930 CPU minutes, near CI's hard limit of 120 minutes on 8 cores. That run was let go on at the lowest priority so that its figures could be read, and CI now runs ``make ci`` in its place: the drawn core's whole sign-off, the receiver's lock check and every row of the receiver's transistor benches at every corner without mismatch samples. The mismatch rows, the model's rows and the receiver's planted faults are judged only by ``make signoff``, which is listed as ci_time in ``signoff/pending``.

Resistor noise temperature
   In ngspice-45 an instance temp= on a resistor makes about 27 K too much noise (dtemp is correct). The noise deck writes the circuit temperature and the script rescales the source noise to 290 K.

v_cg network in the noise estimate
   The IF part of the noise estimate follows the plan and counts the v_cg network. In a held state its noise reaches only the on TIA and shows as differential noise, while in operation it reaches both sides of a pair and, like R_g, never reaches the differential IF. The estimate is therefore pessimistic by about 1.5 in noise factor at the typical corner.

ngspice quirks
   `ac lin 2` returns a single point, so the noise deck uses three. wrdata writes a complex vector as two columns under one name. Without `quit` at the end of its control block ngspice in batch mode runs the analysis a second time, and the `.meas param` lines then fail.

Crossings
---------

``make crossings`` runs the s11, stability and startup benches and the chain (no ripple, gain = 1, lob1:0 = 00) once at each combination of process, supply and temperature that no locked corner runs, at the passives against the process and at the supply alone at tt, and the chain once more at tt with lob1:0 = 11 at each gain setting. Its corners are in ``benches/crossings.toml``, and each crossing's supply and temperature are pinned. The figures below are from that target, run on 2026-12-24 with ``make crossings CORES=6`` in a clean clone of commit a0c4dd2, on the design of commit d90c05f with the extracted core and the kit's layout allowance. Every run ended. The target itself failed there, on the two lob1:0 = 11 runs: v_lo drifted by 5.3 mV across their window of 100 to 300 ns (see "v_lo settling after the LO starts" under Bias), and the target counted their missed rows as failed runs, because signoff sim exits 1 for both. Those two runs were made again with ``make -j 2 crossing-tt_lob11_gain_low crossing-tt_lob11_gain_high`` and the Makefile of the next commit, which opens their window at 300 ns, as the gate rating's run does, and tells a missed row from a failed run; their rows come from that second run.

The gain is the least of I and Q, the I/Q pair is the gain and phase error, start is the slowest of the three ramps and the zero-current start, the swing is the running gate swing over the LO supply, and the chain time is the wall time of the chain run on one thread with six runs sharing eight cores.

.. list-table::
   :header-rows: 1

   * - Crossing
     - S11
     - PM
     - Start
     - Gain
     - I/Q
     - LNA room
     - CG room
     - Off level
     - Gate peak
     - Swing
     - Bias drift
     - Chain time
   * - ss, -20 C, 1.32 V, wcs
     - -20.6 dB
     - 89.7 deg
     - 0.97 us
     - 23.14 dB
     - 0.012 dB, 0.01 deg
     - 108 mV
     - 574 mV
     - 0.249 V
     - 1.358 V
     - 0.514
     - 0.87 mV
     - 626 s
   * - ss, 85 C, 1.32 V, wcs
     - -18.4 dB
     - 91.5 deg
     - 0.84 us
     - 25.72 dB
     - 0.006 dB, 0.10 deg
     - 121 mV
     - 332 mV
     - 0.271 V
     - 1.354 V
     - 0.515
     - 1.54 mV
     - 361 s
   * - tt, -20 C, 1.08 V
     - -17.1 dB
     - 86.0 deg
     - 0.94 us
     - 22.32 dB
     - 0.005 dB, 0.07 deg
     - 75 mV
     - 315 mV
     - 0.215 V
     - 1.193 V
     - 0.527
     - 0.56 mV
     - 504 s
   * - tt, 85 C, 1.08 V
     - -22.0 dB
     - 89.8 deg
     - 0.70 us
     - 24.84 dB
     - 0.006 dB, -0.00 deg
     - 81 mV
     - 81 mV
     - 0.227 V
     - 1.177 V
     - 0.519
     - 0.77 mV
     - 366 s
   * - tt, -20 C, 1.32 V
     - -17.4 dB
     - 88.5 deg
     - 0.70 us
     - 22.41 dB
     - 0.003 dB, 0.01 deg
     - 92 mV
     - 540 mV
     - 0.236 V
     - 1.280 V
     - 0.485
     - 0.59 mV
     - 460 s
   * - tt, 85 C, 1.32 V
     - -22.1 dB
     - 91.0 deg
     - 0.47 us
     - 25.21 dB
     - 0.005 dB, 0.06 deg
     - 101 mV
     - 302 mV
     - 0.256 V
     - 1.271 V
     - 0.486
     - 0.96 mV
     - 384 s
   * - ff, -20 C, 1.08 V, bcs
     - -14.8 dB
     - 84.8 deg
     - 0.65 us
     - 21.56 dB
     - 0.002 dB, 0.02 deg
     - 64 mV
     - 299 mV
     - 0.190 V
     - 1.114 V
     - 0.491
     - 0.73 mV
     - 423 s
   * - ff, 85 C, 1.08 V, bcs
     - -19.8 dB
     - 88.3 deg
     - 0.43 us
     - 24.07 dB
     - -0.002 dB, 0.03 deg
     - 72 mV
     - 60 mV
     - 0.202 V
     - 1.104 V
     - 0.485
     - 0.49 mV
     - 352 s
   * - ff, -20 C, 1.32 V, bcs
     - -14.9 dB
     - 86.9 deg
     - 0.50 us
     - 21.53 dB
     - -0.001 dB, -0.00 deg
     - 80 mV
     - 524 mV
     - 0.209 V
     - 1.197 V
     - 0.452
     - 0.76 mV
     - 502 s
   * - tt, 27 C, 1.08 V
     - -20.1 dB
     - 88.2 deg
     - 0.87 us
     - 23.65 dB
     - 0.004 dB, 0.02 deg
     - 79 mV
     - 212 mV
     - 0.221 V
     - 1.189 V
     - 0.523
     - 0.59 mV
     - 351 s
   * - tt, 27 C, 1.32 V
     - -20.5 dB
     - 90.9 deg
     - 0.66 us
     - 23.92 dB
     - 0.005 dB, 0.01 deg
     - 98 mV
     - 436 mV
     - 0.246 V
     - 1.279 V
     - 0.486
     - 0.71 mV
     - 423 s
   * - ss, -20 C, 1.08 V, bcs
     - -20.2 dB
     - 81.7 deg
     - 1.09 us
     - 22.35 dB
     - 0.002 dB, 0.02 deg
     - 86 mV
     - 330 mV
     - 0.205 V
     - 1.254 V
     - 0.530
     - 0.83 mV
     - 450 s
   * - ff, 85 C, 1.32 V, wcs
     - -20.2 dB
     - 89.3 deg
     - 0.54 us
     - 24.99 dB
     - -0.004 dB, 0.04 deg
     - 93 mV
     - 296 mV
     - 0.263 V
     - 1.202 V
     - 0.484
     - 1.59 mV
     - 355 s
   * - tt, 27 C, 1.2 V, lob1:0 = 11, gain = 0
     - --
     - --
     - --
     - 17.99 dB
     - 0.000 dB, 0.05 deg
     - 119 mV
     - 483 mV
     - 0.149 V
     - 1.328 V
     - 0.495
     - 0.29 mV
     - 763 s
   * - tt, 27 C, 1.2 V, lob1:0 = 11, gain = 1
     - --
     - --
     - --
     - 23.09 dB
     - -0.002 dB, -0.03 deg
     - 114 mV
     - 340 mV
     - 0.142 V
     - 1.328 V
     - 0.494
     - 0.29 mV
     - 780 s

No row of the rx configuration misses at any crossing, except that the low-gain setting misses chain_tt, chain_ripple, cg_i and cg_q (17.99 dB): it halves R_L by design, and the full-gain rows do not hold it. The least margins are the CG devices' room at ff, 85 C, 1.08 V (60 mV against 50 mV, row cg_headroom_fast_low), the LNA's room at ff, -20 C, 1.08 V (64 mV against 50 mV), the off level at tt with lob1:0 = 11 (0.142 V against 0.1 V), S11 at ff, -20 C (-14.8 dB against -9 dB) and the highest gate peak at ss, -20 C, 1.32 V (1.358 V against 1.5 V; the gate rating's run at lob1:0 = 11 reads 1.430 V).

The crossings of earlier designs found the misses that the rows switch_off_level_hot_low, lna_headroom_fast_low, cg_headroom_fast_low and cg_headroom_hot_low now hold, and their tables are in the history of this file (commits d29f20b and 817035e). The stability bench did not end at ss, -20 C, 1.32 V on the first run of this target; see "Stability pre-run at ss, -20 C, 1.32 V" under Benches.

Drawn core
----------

The stacked core (lna, mixer_iq and tia_cg, wired as in rx_core) is drawn by ``layout/rx_core.py``, a klayout.db script that places the kit's PCells and wires them with plain shapes. ``make layout`` writes ``build/rx_core.gds``. The core is signed off on its own by ``signoff/rx_core.toml``: DRC with the kit's KLayout deck, LVS and capacitance extraction by Magic and netgen, and the chain bench on the extracted netlist at three corners.

.. figure:: rx_core.png

   The drawn core, generated by ``make picture`` from ``build/rx_core.gds``. The LNA is at the bottom on the vss rail, with the switch quad, the CG quad and the if bus above it, the eight load capacitor plates above those, the gate bias resistors and R_g to the right, and the load resistors and low-gain switches at the top right on the vdd rail.

The switches and the CG devices are each drawn as two halves in a 2 by 4 common-centroid quad. Row 0 holds ip, in, qn and qp from left to right, and row 1, turned through 180 degrees, holds qp, qn, in and ip, so that every device has its centre at the middle of the quad and a mirror about the vertical axis exchanges I and Q. The ten-picofarad load capacitors follow the same pattern. The load resistors, the low-gain resistors, the low-gain switches and the gate bias resistors are one device each, in rows ordered i, q, q, i, so that the I pair and the Q pair share a centre. The CG rows end in dummies whose terminals are all on vss, which LVS drops. Horizontal metal4 tracks run between the rows, and metal5 lanes beside the quads join the tracks of each net, with the I nets on the left and the Q nets on the right. Node x rises from the LNA drain up the middle of the switch quad.

Extracted wiring capacitance, from ``signoff extract signoff/rx_core.toml rx_core`` (the sum of every capacitor of ``build/extracted/rx_core.spice`` on the net), against the estimates that the schematic carried before the core was drawn:

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate
     - Extracted
     - Largest parts
   * - x
     - 60 fF
     - 123 fF
     - 38 fF to src, in the LNA, and 13 to 15 fF to each switch drain
   * - s_ip, s_qp
     - 25 fF
     - 140 fF
     - 71 fF to the own IF node, mostly in the CG device, and 23 fF to vss
   * - s_in, s_qn
     - 25 fF
     - 136 fF
     - 71 fF to the own IF node and 15 fF to vss
   * - if_ip, if_qp, if_in, if_qn
     - 10 fF
     - 216 to 224 fF
     - 71 fF to the own switch drain and 77 to 88 fF to vss, most of it the bottom plate of the load capacitor
   * - gate
     - 15 fF
     - 27 fF
     - 18 fF to vss, mostly the wire out to R_g
   * - src
     - 15 fF
     - 51 fF
     - 38 fF to x
   * - lo_ip, lo_qp, lo_in, lo_qn
     - 10 fF
     - 24 to 27 fF
     - 7 fF to the other phase of the same pair
   * - vcg
     - 20 fF
     - 114 fF
     - 51 fF to vss and 10 to 13 fF to each IF node

The capacitance between the source and drain fingers of a device is not in the transistor model, so most of the difference from the estimates lies inside the devices and not in the wiring. The I and Q nets agree within 2 %.

The drawing of commit e53f853 passed ``signoff run signoff/rx_core.toml -j 2`` on 2026-12-22 with the verdict SIGNOFF PASS. The KLayout DRC found no error, the LVS matched, and the planted fault was caught by LVS. The core measures 304.6 by 265.5 um (80,879 um²). The chain bench ran once at each corner without mismatch. The time shown is the wall time of each run on one thread, at 99 % CPU.

.. list-table::
   :header-rows: 1

   * - Corner
     - cg_i
     - cg_q
     - core_chain (least)
     - iq_gain
     - iq_phase
     - spur
     - CPU
   * - tt
     - 22.14 dB
     - 22.05 dB
     - 22.05 dB
     - 0.083 dB
     - -0.25 deg
     - -44.5 dBc
     - 1271 s
   * - slow
     - 21.32 dB
     - 21.34 dB
     - 21.32 dB
     - -0.014 dB
     - -0.07 deg
     - -49.5 dBc
     - 1184 s
   * - fast
     - 22.68 dB
     - 22.71 dB
     - 22.68 dB
     - -0.023 dB
     - 0.21 deg
     - -54.7 dBc
     - 1703 s

The extracted core loses about 1.1 dB of gain against the schematic at the typical and slow corners (23.15 and 22.46 dB in the first sign-off run of the front end), which leaves 1.3 dB above the limit of 20 dB at the slow corner.

Each figure of the front end moved as below from the schematic of the core to the drawn core, extracted and reduced. The extracted figures are from the sign-off run of commit d29f20b (``.ci/run`` in a clean clone on 2026-12-23), the schematic ones from ``signoff sim signoff/rx.toml chain s11 noise power stability startup --schematic --samples 0`` on the same design, with the chain at ripple_vpp = 0, gain = 1 and lob1:0 = 00. The schematic carries no wire loads. compression and psrr were not run on the schematic, to save their CPU time.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, tt / slow / fast
     - Extracted, tt / slow / fast
   * - conversion gain, least of I and Q
     - 21.52 / 20.20 / 22.12 dB
     - 24.86 / 24.06 / 24.95 dB
   * - I/Q gain
     - -0.002 / 0.000 / 0.001 dB
     - 0.005 / -0.006 / -0.017 dB
   * - I/Q phase
     - -0.02 / 0.06 / 0.01 deg
     - -0.09 / -0.10 / -0.30 deg
   * - S11, worst from 2.40 to 2.48 GHz
     - -9.67 / -8.64 / -10.82 dB
     - -17.18 / -20.84 / -14.70 dB
   * - DSB noise figure (estimate)
     - 4.80 / 3.83 / 5.72 dB
     - 4.12 / 3.18 / 5.02 dB
   * - power at 1.2 V, 27 C
     - 4.107 / 3.448 / 4.902 mW
     - 4.097 / 3.435 / 4.902 mW
   * - start-up, slowest case
     - 0.75 / 1.33 / 0.38 us
     - 0.73 / 1.32 / 0.38 us
   * - least phase margin
     - 89.9 / 87.2 / 90.1 deg
     - 89.7 / 86.9 / 89.7 deg
   * - LNA V_DS over V_DSAT, least while running
     - 89 / 59 / 90 mV
     - 93 / 62 / 94 mV
   * - switch gate peak
     - 1.195 / 1.113 / 1.178 V
     - 1.244 / 1.155 / 1.229 V

The input network (then L_g = 11.5 nH, L_s = 0.45 nH, on the extracted devices without the layout allowance) was tuned on the extracted core, whose gate, source and node x carry wiring and finger capacitance that the bare schematic lacks (27, 51 and 123 fF on the first drawing). On the schematic the input is therefore off its match, S11 misses at the slow corner and the gain is 2.8 to 3.9 dB lower. The bias blocks are not drawn, so power, start-up and the loops' phase margins barely move.

Load capacitors over the MIM area limit
   A 10 pF cap_cmim is 81.5 um square, and the kit's DRC allows at most 5625 um² of MIM in one device (rule MIM.g). Each load is drawn as two 57.63 um plates in parallel, which have the same area. The sign-off's LVS merges parallel MIMs by area, so the schematic keeps one device.

No bends in the rsil PCell
   The kit's rsil PCell has no bend parameter. It draws a long resistor as straight segments joined at their ends in metal1, each with its own contacts. R_g is drawn as 16 segments and each gate bias resistor as 8, and the schematic gives them b = segments - 1 with l of one segment, chosen so that the schematic and the drawn values lie on either side of the old value. The values below are from ngspice at tt and 27 C.

   .. list-table::
      :header-rows: 1

      * - Resistor
        - Before
        - Schematic now
        - Drawn (segments in series)
      * - R_g, w = 0.5 um
        - l = 728 um, 9818 ohm
        - l = 44.53 um, b = 15, 9757 ohm (-0.62 %)
        - 16 of 44.53 um, 9879 ohm (+0.62 %)
      * - gate bias, w = 0.5 um
        - l = 364 um, 4918 ohm
        - l = 44.6 um, b = 7, 4890 ohm (-0.57 %)
        - 8 of 44.6 um, 4947 ohm (+0.59 %)

Load resistors split in two
   Each R_L was first drawn as two parallel halves of w = 1 um for a full common-centroid quad. The halves simulate 396.7 ohm against 400.6 ohm for the schematic's single w = 2 um device, because of the width offset and the end resistance of the rsil model. Each load is now one device, and the i, q, q, i order keeps the two pairs on one centre.

I and Q tracks side by side
   In the first drawing the four tracks of each bus lay at minimum space in the order in, ip, qp, qn. The lo tracks coupled by 26 fF between neighbours and the switch drains by 45 to 48 fF, so that the couplings were not the same for I and for Q. The extracted chain at tt gave cg_i = 22.02 dB, cg_q = 22.15 dB, iq_gain = -0.136 dB and iq_phase = 0.53 degrees, against 0.005 dB and 0.08 degrees on the schematic. The tracks are now 1.2 um apart, and a grounded shield lies between the I pair and the Q pair of every bus, so that no I track has a Q neighbour. The same run with that change alone, before the load capacitors moved above the quads, gave cg_i = 22.20 dB, cg_q = 22.14 dB, iq_gain = 0.060 dB and iq_phase = -0.14 degrees.

Overlapping via arrays
   A low-gain switch's drain stub and a low-gain resistor's riser met on the same h track with their via3 arrays out of step, which the DRC reported as a via of the wrong size (V3.a). The low-gain switches now sit on the 16 um column pitch of the quads, which keeps their stubs clear of the risers.

LNA source path too narrow
   The LNA source first left through two 1.2 um metal3 stubs and a 1 um metal4 track, which carry the whole stack current (3.8 mA at the fast corner). The stubs are now 2 um wide and the src track 3.6 um, over the vss rail.

Chain CPU time on the extracted core
   Magic extracts every finger as a device of its own, so the first drawing's extraction held 385 transistors and 505 wiring capacitors, against 13 transistors in the schematic of the core. The chain bench at tt took about 1270 CPU seconds on it, against 155 s on the schematic, and the three corners of the core's sign-off took 69.6 CPU minutes in all. ``make extract`` now reduces Magic's netlist with ``layout/reduce.py`` before anything simulates it: the parallel fingers of each device are merged back into the schematic's multi-finger device (summed width, junction areas and perimeters, ng the finger count, and the schematic's instance name and orientation), the 56 nets that only capacitors reach (the dummy segments of the resistors) are removed by the star-mesh transform, which shares their charge exactly, capacitors between the same nets are summed, and those under 1 aF are dropped. Every net that a transistor, resistor or subcircuit call reaches keeps its capacitors. The same first drawing then simulated 40 ns of the chain in 49 CPU seconds against 42 s for the schematic and 80 s with the fingers merged but every capacitor kept. ``make extract`` prints the capacitance kept against Magic's (1688.3 of 2175.5 fF on the present drawing) and the nets it removed.

Fingers simulated one by one
   Simulated finger by finger, the kit's model gives a device more gate capacitance at 2.44 GHz than the same device with ng fingers, although the two agree at the operating point. The card sets the outer fringe parameter CFRW to 2e-16 / ng for the NMOS and 1e-16 / ng for the PMOS, and PSP applies it to each finger of width W/ng, so a device of ng fingers carries one finger's outer fringe while each single-finger instance carries a whole one. The kit's device subcircuit passes ng as the finger count and draws the PCell's source, gate and drain structure from it, so one instance with the PCell's ng is the form that the kit models. ``make fingers`` keeps the evidence: at 2.44 GHz, V_DS = 0.29 V and 4.59 mA the LNA device shows 312.7 fF at its gate as one instance of ng = 25 and 408.6 fF as 25 instances of 10 um with ng = 1, with the same V_GS and g_m (50.62 mS). On the first drawing the chain at tt read 22.05 dB with the fingers one by one and 22.87 dB with them merged, and a run of the present drawing with its fingers one by one read 19.68 dB at tt (commit 15065ca), 5.2 dB below the merged netlist. The reduced netlist keeps each device as the schematic and the kit's multi-finger model describe it.

Nets that only transistors reach
   The reduction first decided which nets were floating from the lines left after the transistors had been taken out, so a net that only transistors reach was taken as floating. These are s_ip, s_qp, s_in and s_qn between the switch quad and the CG quad, with 177.3, 177.0, 173.0 and 171.4 fF. The star-mesh transform removed them and spread their charge into couplings that do not exist (about 15.7 fF from if_ip to vss and 10.9 fF from x to vss), and the reduced netlist kept 1222 of Magic's 2175 fF. Every element but the capacitors and Magic's 1e15 ohm float resistors now reaches its nets, so every named net keeps its extracted total and 1688 fF are kept, the rest being the charge of the dummy resistor segments that the transform shares exactly. The chain then read 24.85 / 24.84 dB at tt and 23.96 / 24.01 dB at slow against 24.87 / 24.86 and 24.06 / 24.06 dB before (runs of the reduction alone, design of commit 0bc62e2).

Layout allowance of the extracted devices
   The kit's MOS subcircuits take pre_layout, 1 by default, which widens the overlap by 9 nm a side on the NMOS (8.85 nm on the PMOS) and lengthens the charge length by 20 nm (30 nm), to stand for the coupling of the gate to the contacts and the first metal inside a device. It changes no DC parameter, so V_GS and g_m stay the same, and the LNA device's gate capacitance grows from 214.2 to 312.7 fF. The netlist that Magic writes passes pre_layout=0 on every device. Magic's rules extract the first metal over and beside the gate fingers but no coupling of a contact, so pre_layout=0 leaves out most of what the allowance stands for (Magic gives the LNA gate 2.65 fF to x and 6.60 fF to src, wiring included), while pre_layout=1 counts at most those few femtofarads twice. The extracted devices should therefore carry pre_layout=1. The input network and the LO swing were tuned with pre_layout=0, and with pre_layout=1 alone the chain reads 20.36 dB at tt and 18.80 dB at slow, S11 -8.37 dB at slow and the switch off level 0.087 V at slow. Retuning only the input network (L_g = 9.5 nH, L_s = 0.6 nH, L_x = 4.1 nH, scratch runs on the design of commit 0064836) gave S11 of -21.8, -20.5 and -17.9 dB and a gain of 22.67, 21.29 and about 22 dB at tt, slow and fast, but the running gate swing fell from 0.46 to 0.39 of vdd at tt and from 0.42 to 0.35 at slow, because the switch gates carry the added overlap, and the off level at slow stayed at 0.088 V. ``make extract`` now writes pre_layout=1 on every device that it merges (layout/reduce.py, with a test that holds it), so both sign-off configurations simulate the extracted core with the kit's allowance. On the allowance the 100 fF gate-source capacitor beside the LNA gate, about the size of the allowance itself, was removed from the core, and a held-state sweep on the extracted core chose L_g = 12 nH, L_s = 0.35 nH (its ground return included) and L_x = 3.8 nH. Scratch runs with the bench's driver at l = 0.13 um read S11 of -19.8, -19.6, -18.7 and -19.9 dB, a least gain of 24.13, 23.42, 26.36 and 24.80 dB and NF of 4.17, 3.28, 3.46 and 4.97 dB at tt, slow, slow_hot and fast, and S11 at most -19.2 dB at the crossings. The LO drive was sized again for the allowance on the switch gates (see "LO drive at the slow process and 85 C").

Input match moved by the drawn core
   With the schematic's L_g = 9.5 nH and L_s = 0.6 nH the extracted core gave S11 = -8.0 dB at tt, over the limit, because the drawn gate, source and node x carry more capacitance than the estimates (23 to 51 fF against 15 fF). A held-state sweep of L_g, L_s and L_x on the extracted core chose L_g = 11.5 nH and L_s = 0.45 nH, and L_x stays at 4.6 nH. S11 is now -15.1 dB at the fast corner and the chain's gain at tt 24.7 dB. Those figures were taken with pre_layout=0 on the extracted devices; the network of the present design is under "Layout allowance of the extracted devices".

Core resized after the first drawing
   The switches grew to 120 um and the CG devices to 640 um for the gate rating and for the room at the fast corner (see above). The quads moved to a 20 um column pitch, and the low-gain switches keep their own 16 um pitch, because on the quads' pitch their row ran past the h and gain tracks and left a switch unconnected (LVS found one PMOS gate off the gain net) and a via outside its metal4 end (M4.c1).

Kit LVS deck
   ``make kit-lvs`` runs the kit's own KLayout LVS deck once on ``build/rx_core.gds``, outside CI::

      python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=build/rx_core.gds \
        --netlist=build/kit_lvs/rx_core.cdl --topcell=rx_core --run_mode=deep --run_dir=build/kit_lvs

   The netlist is the four schematic files with their ``$`` comments removed and each kit device renamed to its CDL letter (M, R or C), because the deck's reader does not take ``$`` as the start of a comment and reads an ``x`` line as a subcircuit call. On the drawing signed off below, the deck reports that the netlists do not match, and the target fails. Only the sign-off's LVS gates. The mismatches found in the deck's database are these:

   - The deck extracts ptap1 and ntap1 as devices, so the bulk of every NMOS is a substrate net apart from vss and the bulk of every PMOS a well net apart from vdd. The schematic has no tap devices.
   - The deck compares MIMs by width and length, so the two 57.63 um plates of a load do not pair with the schematic's 81.5 um device.
   - The deck merges the segments of R_g and of the gate bias resistors to one resistor of the full drawn length with b = 0, against the schematic's segment length with b.
   - The CG dummies are kept, as one 80 um transistor with every terminal on vss.

Real-number model
-----------------

The figures below are from ``signoff sim signoff/rx.toml model`` on the extracted core, at commits 9281d6c to 884e122.

Transconductance taken with x held
   G was first the LNA's short-circuit current into x per volt at rf_in with x held at the replica's x. The model then came out 1.9 dB under the chain at tt (23.0 against 24.86 dB), because holding x removes the LNA's gate-drain feedback and rf_in sits at 0.58 of the source EMF instead of about 0.48. G is now the held-x current per volt of EMF over v(rf_in) per volt of EMF with x loaded by the tank and the core's input resistance from the mixer run, and the model is within 0.3 dB of the chain at every corner.

Compression after node x
   The LNA with x loaded loses only 0.02 dB at -28 dBm (0.03 dB at the slow corner), against the transistors' 0.31 and 0.83 dB, so a model fitted to the LNA alone put IIP3 near -2 dBm. A hand run of the mixer deck at the slow corner with the current of -28 dBm lost 0.56 dB, so most of the compression lies in the switches and TIAs. The mixer run now steps to that current at 150 ns and reads a second window from 200 to 300 ns, and the model's curve is the LNA's times the mixer's. The model loses 0.08, 0.66 and 0.06 dB at tt, slow and fast, still short of the transistors by 0.2 to 0.3 dB, and the mixer run's CPU time rose from about 150 to 300 s.

Short load as the model's fault
   A 300 ohm ip load, drawn and netlisted alike, was planted first. Its I path expands by 0.12 dB at -28 dBm while Q compresses by 0.02 dB, so the combined gain curve rises before it falls, the odd polynomial misses it by 0.20 dB against the fit's 0.1 dB bound, and the bench stops before any row is judged. The patch is kept and listed as a miss, and the Q switches wired to the wrong LO phases stand as the model's fault (model iq_phase 89.5 deg at tt).

Icarus include path
   iverilog looks for an include in its working folder before any -I folder, so a stale params.svh in the folder it was started from was compiled in place of the run's own. The model is now compiled with the run's folder as its working folder.

Six digits in a control variable
   ``$&var`` hands ngspice's tran only six digits, which cut the last window of the compression transient short. The transient runs one period longer.

Held LO pins and v_lo
   Holding the four LO pins low or at one level while the core's v_lo port stayed on the replica pulled hundreds of microamperes out of v_lo through the gate bias resistors and moved v_gn. In every held deck the core's v_lo port is held with the pins, and the replica's v_lo keeps only its route load.
