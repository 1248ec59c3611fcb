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
     - chain bench prints vgs_sw_max and vgb_sw_max at every corner; the operating-point check of v_lo - x against V_th at the fast corner is listed in signoff/pending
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
