Design review
=============

The plan was given, with the specification alone, to reviewers who had no part in it. They worked concrete cases through it by hand with the PDK's model files and reported only faults that they could show. Every finding below was accepted and the plan was changed as stated. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - v_lo taken as the gate-source voltage of a replica switch whose gate is at vdd, so the off switches conduct and the on level reaches 2.2 V at 1.32 V
     - serious
     - v_lo from a diode-connected replica switch at a few microamperes (near x + V_th), 0.8 V pp at the gate, off level at least 0.1 V below x + V_th at the fast corner, on level at most 1.5 V
     - rows gate_peak, gate_rating_bulk and gate_rating_source on the chain's peak gate voltages, and row switch_off_level on the off level against x + V_th while running, at every corner (three crossings that miss it are listed in signoff/pending)
   * - five-transistor OTAs cannot reach v_cg (loop B) or v_gn (loop A), so x collapses at the slow corner and the current rises at the fast one
     - serious
     - two-stage Miller OTAs (ota_n, ota_p) that swing to within 0.12 V of either rail, CG devices at about 0.05 V overdrive
     - stability bench (rows stability at every corner), startup bench
   * - held-LO noise estimate counts the LNA's and R_g's noise near the IF, which the switching moves to the LO frequency
     - serious
     - IF part from the devices after node x alone, LNA, R_g and bias counted only in the RF part at 2.44 GHz, and the bench says so
     - noise bench (rows nf, nf_stretch); the test case with a deliberately noisy R_g is listed in signoff/pending
   * - start-up timed on node voltages reads 10 to 18 us for a 100 us ramp whatever the circuit does
     - serious
     - start-up timed to the stack current staying within 2 % of its final value
     - startup bench at three ramps and every corner (row startup)
   * - the sign-off's CPU time (210 to 260 CPU minutes) exceeds CI's two hours on two cores
     - serious
     - per-bench CPU targets measured in the first cut, leaner benches before any row is touched
     - CPU table in the README, measured at the typical corner
   * - beta multiplier above weak inversion moves its current as 1/R², which leaves about 1 % power margin
     - minor
     - reference core in weak inversion, typical power held at 4.1 mW
     - power bench at every process corner (row power)
   * - replica switch with its gate at vdd has three times the main switch's on-drop
     - minor
     - replica switch about three times wider than a 1/16 copy
     - chain bench prints the stack current beside 16 times the replica current
   * - a compression row with only a maximum passes gain expansion
     - minor
     - gain_change_db judged signed within ±1 dB
     - compression bench (row compression)
   * - mismatch sampled only at the typical corner, where the symmetric circuit meets supply rejection trivially elsewhere
     - minor
     - psrr_mismatch and ripple_spur_mismatch sample 8 seeds at the typical and slow corners
     - rows psrr_mismatch and ripple_spur_mismatch
   * - headroom table leaves out the -28 dBm swings, which use the whole margin at node x
     - minor
     - x at least 0.22 V with the RF dip included, gate-side headroom line for v_cg
     - compression bench at the slow corner; the operating-point printout of x and of each stacked V_DS less V_DS,sat at the slow corner is listed in signoff/pending

Review of the first cut
-----------------------

The first cut was read again, netlist by netlist and bench by bench, and single benches were run at one corner each, including crossings of the specification's ranges that the sign-off does not run. Two scratch studies ran the crossings and the mismatch samples with groups of devices switched off. A second reading of the plan added two cases. Each finding below was simulated, and each fix was shown by a run.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - at ss, -20 C and 1.32 V with lob1:0 = 11 the switch gates reach 1.81 V with the first pulse after an idle LO, over the 1.5 V of the design and the model card's 1.6 V, because v_lo follows x + V_th while the gate swing grows with the LO supply
     - serious
     - gate swing cut to about 0.46 of the LO supply by the coupling capacitor, switches widened to 120 um for their on-drop, and loop B's target lowered at the slow corner
     - rows gate_rating_bulk and gate_rating_source at that crossing, gate_peak at every corner, all counting the first pulse
   * - the psrr bench opens its window while v_lo is still falling 30 mV after the LO starts, and reads the drift of a mismatch sample's offset as a 1 MHz tone
     - serious
     - v_lo driven from a 30 uA diode behind 1 kohm, which settles in about 10 ns, 300 ns of ripple with the LO idle, so that the bias shift that the ripple causes settles before the LO starts, the window opened 100 ns later with the drift of v_lo printed and held to 0.3 mV, and eight tones from 1 to 20 MHz in one window
     - psrr bench (rows psrr and psrr_mismatch), row bias_settled on the chain
   * - the stack current follows the rail at 10 mA/V near 5 MHz, because loop A's Miller OTA lets v_gn follow vdd above its crossover, so the split imbalance of a TIA pair turns the ripple differential
     - serious
     - loop A's amplifier made a folded cascode whose only high-impedance node is loaded to vss, and loop A's reference node held to vdd by a capacitor
     - rows psrr and psrr_mismatch
   * - the bench's minimum-length LO inverters carry 93 % of the I/Q gain variance and 85 % of the phase variance, 1.12 dB and -5.5 degrees at 3 sigma
     - serious
     - the LO driver sized as a matched LO chain (first stage at 0.3 um, output stage at 0.26 um), driven without breakpoints, and the SoC's pulse-width and skew budget stated as the LO input requirement
     - rows iq_gain_mismatch and iq_phase_mismatch on the extracted core
   * - s11, stability and startup leave the LO ports at their bias, so all four switches sit at v_lo, node x falls to 0.155 V and the LNA is in triode
     - serious
     - one LO state held at the running gate levels, and the IF ports tied so that each load carries a quarter of the stack current; S11 checked once against the reflected wave of a running chain
     - s11, stability and startup benches, and a chain run at tt recorded in the design notes
   * - while running, the LNA's V_DS less V_DSAT dips to -19 mV at the fast corner, because loop B's diode target falls with V_th while V_DSAT rises
     - serious
     - loop B's target made of a PTAT part and 0.39 of a diode's V_GS, and the CG devices widened to 640 um for room at ff, 85 C, 1.08 V
     - rows lna_headroom at every corner, lna_headroom_fast_low at ff, 1.08 V, lna_headroom_slow_high at ss, -20 C, 1.32 V
   * - the startup row passes with the start-up device removed, because a supply ramp kicks the reference out of its zero-current state
     - serious
     - every startup run also starts once from the zero-current state with the supply up
     - row startup, and the planted fault startup_device_removed
   * - the rows divide the IF by the measured v(rf_in), which sits up to 0.8 dB from half the source EMF at the crossings
     - minor
     - the rows keep the specification's definition, and the chain prints the gain against half the EMF beside it
     - chain bench (cg_i_emf_db, cg_q_emf_db)
   * - on a fresh machine ``make test`` fails without pytest, and ``make chain`` runs twenty chains with mismatch for eight minutes and exits with an error
     - minor
     - ``make test`` installs what the tests import, and ``make chain`` draws and extracts the core and runs the nominal chain at tt once (about 3 CPU minutes, exit 0 with chain_tt met)
     - .ci/run, which runs ``make test`` in a clone with an empty HOME, and ``make chain`` run once in a fresh clone with an empty HOME
   * - with the LO idle all four switches sit at v_lo, so S11 and start-up are judged with the LNA in triode (second reading of the plan)
     - serious
     - the same as the held-LO repair above
     - s11 and startup benches
   * - switch gates over their rating at slow, cold and high supply with the highest lob code and the first pulse after an idle LO, which no locked corner shows (second reading of the plan)
     - serious
     - the same as the gate-rating repair above
     - rows gate_rating_bulk and gate_rating_source
   * - Magic extracts every finger as its own transistor, so a chain run on the extracted core costs about 1270 CPU seconds against 155 s on the schematic
     - serious
     - the extraction reduced by merging parallel fingers back into the schematic's multi-finger devices, nets that only capacitors reach removed by the star-mesh transform, which shares their charge exactly, parallel capacitors summed, and every other net kept at its extracted capacitance (the first reduction also removed nets that only transistors reach; see the review of the drawn core below)
     - tests of the reduction, and the pex check of both configurations

Review of the drawn core
------------------------

The drawn core was reviewed again from its netlists, benches and waveforms, with benches run again on the extracted core. The findings below changed what the sign-off reports, and each has its test or run.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - the compression row divides the IF by v(rf_in), so the input match's own compression (0.38 dB at slow) cancels out, and the slow corner reads -0.83 dB where the change against the source is -1.21 dB
     - serious
     - gain change referred to half the source EMF, the rf_in-referred change and the least V_DS over V_DSAT of the LNA and CG devices and the minimum of x printed beside it; the linearity lost at node x recovered by switches of twice the width with a 13 um LO coupling capacitor
     - row compression at every corner, tests of the compression measure, the compression bench at the crossings (design notes, "Compression lost at node x")
   * - the reduction takes nets that only transistors reach (s_ip, s_qp, s_in, s_qn, 171 to 177 fF each) as floating and spreads their charge into couplings that do not exist, so the reduced core keeps 1222 of 2175 fF
     - serious
     - every element but the capacitors and Magic's float resistors reaches its nets, and ``make extract`` prints the capacitance kept and the nets removed
     - tests of the reduction (a net that only transistors reach, exact charge sharing, each net's total before and after)
   * - a core simulated finger by finger reads 5.2 dB less gain than with its fingers merged, so the form of the extracted devices decides the row
     - minor
     - the evidence kept as a deck of the project's own: the kit's CFRW is per finger of a multi-finger device, so one instance with the PCell's ng is what the kit models
     - ``make fingers`` (312.7 fF against 408.6 fF at the LNA gate)
   * - the extracted devices carry pre_layout=0 as Magic writes them, which drops the kit's allowance for the gate's coupling to the contacts, which Magic does not extract (98.5 fF of 312.7 fF at the LNA gate)
     - serious
     - extracted devices to carry pre_layout=1; this needs the input network, the LO coupling and the switch bias sized again, and is not done yet
     - listed in ``signoff/pending`` with the figures of a retune attempt
   * - a chain run at 2.405 and 2.395 GHz reads 45.04 dB and its row is met, because the measures read the RF, the IF, the spurs, the supply tones and the windows as constants
     - serious
     - each deck writes its frequencies and windows into a run file, and its measure fails on a missing or garbled file, on broken periods of a tone or of the LO, and on a source that is not at frf
     - tests of the measures at another channel, with a wrong run file and with broken windows
   * - the noisy R_g case of the noise estimate was only tested on made-up tables
     - minor
     - the noise deck itself is run in a held state with a hot resistor in series with R_g, and the IF part holds within 1e-6 while the RF part grows by the amount computed from R_g's impedance at the gate
     - tests/test_noise_rg.py
   * - the switch off level misses 0.1 V at tt and ff, 85 C, 1.08 V, at ss, -20 C, 1.08 V with bcs passives and at tt with lob1:0 = 11
     - minor
     - stack x lifted over the replica's by the wider switches, v_lo lowered by a wider replica diode, gate swing raised by the coupling capacitor
     - row switch_off_level, ``make crossings`` (the tt, 85 C, 1.08 V crossing added)
   * - the LNA keeps 45 mV at ss, -20 C, 1.08 V with bcs passives, and the CG devices 38 mV (27.5 mV with the ripple on) at ff, 85 C, 1.08 V, which no row holds
     - minor
     - loop B's target clamped by its diode at hot, so it rises 68 mV instead of 95 mV from slow to fast
     - rows cg_headroom at every corner and cg_headroom_fast_low at ff, 85 C, 1.08 V (least of the four CG devices), lna_headroom rows, ``make crossings``
   * - bias_settled is held only without the ripple, which moves the bias by up to 1.34 mV across the window
     - minor
     - the same limit held on the ripple runs
     - row bias_settled_ripple
   * - the held-LO benches hold the on level at 0.52 of vdd, 68 to 103 mV over the running chain's
     - minor
     - each held-LO deck runs the bench's LO driver for 20 ns first and holds the swing that it measures at the gates
     - s11, noise, stability and startup benches, which print lo_swing
   * - I/Q gain mismatch at the slow corner reads -0.86 to +0.66 dB at 3 sigma with the ripple on, where the locked limits now sample it
     - serious
     - not mended yet: the LO driver carries about half of it and the core the rest, whose devices are not yet found
     - row iq_gain_mismatch at tt and slow, listed in ``signoff/pending``

Review of the honest figures, continued
---------------------------------------

The design as of commit 80e9345 was read again, netlist by netlist and bench by bench, and the chain was run on the extracted core with the kit's layout allowance at the corners, at the slow process hot and at the crossings, with .ci/run in a clean clone and the slow mismatch samples fitted again. Each finding below has its test or run.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - the extracted devices carry pre_layout=0, and with the kit's allowance the chain reads 18.78 dB at slow and S11 -8.88 dB, two misses that the sign-off did not see
     - serious
     - ``make extract`` writes pre_layout=1 on every merged device; the 100 fF gate-source capacitor is removed and the input network sized again on the allowance (L_g = 12 nH, L_s = 0.35 nH with its ground return, L_x = 3.8 nH)
     - tests of the reduction (pre_layout=1 on every merged device, also where Magic wrote 0), every row of both configurations on the reduced netlist, ``make fingers``
   * - at ss, 85 C, 1.08 V, which no corner ran, the bench's LO driver can't settle within the pulse: 0.20 V pp at the gate, 13.19 dB with the allowance, off level 0.043 V
     - serious
     - the corner slow_hot of the locked limits; one inverter a phase (pmos 200/0.26 um, nmos 96/0.13 um), a 19 um coupling MIM and a 17 um shunt MIM at each gate, so the swing is 0.45 to 0.55 of the LO supply over the corners; v_lo diode of 80 um for the gate rating
     - every row at slow_hot; the chain prints lo_swing and lo_supply_ma; the README's LO input table
   * - the bench's driver was never held to the README's LO input requirement (1.5 ps of Q-less-I width, 2 ps of skew, 3 sigma)
     - serious
     - a bench of the driver into the core's switches over the mismatch seeds, with x held at 0.28 V and v_cg at 0.78 V, near their running levels, and v_lo from a copy of the v_lo diode
     - rows lo_q_width and lo_q_skew at every locked corner (bench lo_drive)
   * - the chain's tone measure reads one IF period with no ramp, while the IF outputs still drift when the window opens
     - serious
     - each tone fitted by least squares with a level, a ramp, the IF's harmonics and the LO's harmonics; the window is 100 to 300 ns, two IF periods, and the ramp of each output is printed
     - tests of the fit (a tone on a ramp of each sign, harmonics, too short a window), row bias_settled
   * - I/Q gain mismatch at the slow corner reads -0.583 to +0.626 dB against 0.5 dB (3 sigma, ripple on)
     - serious
     - the bench's LO driver, which carried about half of it, is one inverter a phase with a long PMOS (l = 0.26 um, whose 2 nm length sigma moves its drive by 0.55 % against 1.7 to 2.2 % at 0.13 um) and a shunt capacitor at each gate; over the same 10 seeds with the ripple on the rows read -0.196 to +0.262 dB and -2.85 to +2.29 degrees at slow and -0.183 to +0.214 dB and -1.63 to +1.38 degrees at tt (mean and 3 sigma), so the phase keeps only 0.15 degree of margin at slow
     - rows iq_gain_mismatch and iq_phase_mismatch at tt and slow
   * - ``make crossings`` left out six combinations of process, supply and temperature and lob1:0 = 11 at full gain, ran its crossings one after another, and let the rows that name a supply or a temperature of their own add chain runs at other conditions under a crossing's name
     - minor
     - every combination that no locked corner runs, the passives against the process, the supply alone at tt and lob1:0 = 11 at both gain settings, side by side on one thread each, with each crossing's supply and temperature pinned; each missed row is printed and a run that fails fails the target
     - ``make crossings``, the table under "Crossings" in the design notes
   * - on the new LO drive the CG devices keep 25 mV at ff, 85 C, 1.08 V and 48.7 mV at tt, 85 C, 1.08 V, against 50 mV
     - minor
     - loop A's reference drop 5 % lower and loop B's target clamped harder when hot
     - rows cg_headroom_fast_low and cg_headroom_hot_low (new), ``make crossings``
   * - the stability bench and the model's block decks kept the input network of the earlier design in their copies of the front end, and the stability bench stopped at ss, 85 C, 1.32 V
     - minor
     - the copies carry rx_frontend's values
     - tests/test_frontend_copies.py
   * - v_lo drifts by 6.5 mV across the chain's window at ss, -20 C, 1.32 V with lob1:0 = 11, the gate rating's run, which no row held
     - minor
     - the step resistors triple v_lo's source resistance, so it settles from the LO's start with a time constant near 70 ns at this code against about 25 ns at 00; the window of that run opens at 300 ns, once v_lo has settled, the peak gate voltage is still read from t = 0, and the README gives the settling after the LO starts
     - row bias_settled_lob11 (new)
   * - the stack current is 1.04 to 1.09 times 16 times the replica's, which the README did not state
     - minor
     - the tracking is stated in the README
     - the chain prints i_stack_ma and i_replica16_ma
   * - the stability bench's running pre-run did not end at ss, -20 C, 1.32 V (over 25 CPU minutes, 34 ms a time point against 3.4 ms at tt)
     - serious
     - 1 Tohm from every node to ground in that bench (about 1 pA at 1 V), after which no node is singular at that crossing and 3 ns of the pre-run take 13 s against 7 s at tt
     - ``make crossings``
   * - the pending item ci_time held CI to a 2-core budget, while CI has 100 minutes on 8 cores; and on the present design the receiver's whole sign-off comes to about 930 CPU minutes (the chain's window doubled, 20 psrr runs of 20 to 28 minutes), near CI's hard limit of 120 minutes
     - serious
     - not mended: ``.ci/run`` runs ``make ci`` (the drawn core's whole sign-off, the receiver's lock check and every row of the receiver's transistor benches at every corner without mismatch samples, side by side), and the mismatch rows, the model's rows and the receiver's planted faults run only in ``make signoff``; the benches are to be made leaner before the whole sign-off returns to CI
     - ci_time in ``signoff/pending``
   * - every bench returns L_s to an ideal ground, while each 0.1 nH of return adds about 13 ohm to the input's real part
     - minor
     - the README's port table and its note say that L_s includes the ground return and what a longer return costs
     - the README
   * - S11 given without saying the LO was held, the IF common mode without slow_hot, and the LO budget's share of the I/Q rows from an earlier design
     - minor
     - each stated with its condition, or as not known
     - README, datasheet
