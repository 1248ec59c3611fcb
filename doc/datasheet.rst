Sumstack receiver front end
===========================

Sumstack is a 2.4 GHz I/Q receiver front end for a BLE and 802.15.4 SoC on IHP SG13G2. It takes a single-ended RF input matched to 50 ohm and four LO phases at 25 % duty, and delivers differential I and Q outputs at the IF. The LNA, the I and Q switching mixers and four common-gate TIAs are stacked on one bias current drawn straight from the 1.2 V rail, with no LDO. A replica of the stack, biased by a constant-gm reference, sets the LNA gate and the TIA gate voltages, so the stack keeps its headroom as the supply moves and supply ripple stays common mode at the outputs.

The IP contains no logic. The gain setting and the LO bias step are static pins that must be held while the receiver runs.

Block diagram
-------------

::

    vdd ──┬────────┬────────┬────────┬─────────────── bias_cgm ─ replica (1/16 stack, loops A and B)
         R_L‖C_L  R_L‖C_L  R_L‖C_L  R_L‖C_L                         │ v_gn   │ v_cg   │ v_lo (+ lob1:0)
          ├ if_ip  ├ if_in  ├ if_qp  ├ if_qn                        │        │        │
         M_CG     M_CG     M_CG     M_CG  ◄── v_cg ─────────────────┼────────┘        │
         M_S      M_S      M_S      M_S   ◄── lo_ip, lo_in, lo_qp, lo_qn (biased at v_lo)
          └────────┴───┬────┴────────┘                              │
                       x ── L_x ── C_x ── vss                       │
    rf_in ── C_in ── L_g ── M_LNA ◄── R_g ◄── v_gn ────────────────┘
                            L_s ── vss

The LNA is an inductively degenerated common-source stage. Its drain current flows into node x, where four switches driven by the 25 % LO steer it in turn into one of four common-gate TIAs. Each TIA is loaded by an rsil R_L of 400 ohm and a 10 pF cap_cmim, whose pole near 40 MHz passes the 10 MHz IF and rejects the LO. L_x resonates node x at 2.44 GHz and C_x blocks its DC path. L_g, L_s and L_x are lumped inductor models with a Q of 10 and are not part of the drawn core. Loop A of the replica sets the stack current through v_gn, and loop B holds node x at its target through v_cg.

Pins
----

The pins are those of the subcircuit ``rx_frontend`` in its SPICE netlist.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Connection
   * - vdd
     - supply
     - 1.08 to 1.32 V
     - the 1.2 V rail, which may be shared with the baseband logic
   * - vss
     - supply
     - 0 V
     - ground
   * - rf_in
     - input
     - RF only, DC-blocked inside by a 3 pF cap_cmim
     - the antenna path through a 50 ohm line, with the pad
   * - lo_ip, lo_qp, lo_in, lo_qn
     - input
     - biased inside at v_lo (0.72 to 0.77 V over the corners) through 4.9 kohm rsil
     - the LO phases at 0, 90, 180 and 270 degrees, each through its own series capacitor (see `LO input`_)
   * - if_ip, if_in
     - output
     - common mode 0.85 to 0.93 V at tt, slow and fast, and lower at slow_hot (vdd - 0.30 V at the typical corner)
     - differential I output, to the next stage's input of about 1 pF
   * - if_qp, if_qn
     - output
     - as if_ip and if_in
     - differential Q output, to the next stage's input of about 1 pF
   * - gain
     - static input
     - CMOS level, vss or vdd
     - high for the full gain, low to halve R_L
   * - lob1, lob0
     - static input
     - CMOS level, vss or vdd
     - LO bias step, both low for the nominal bias

The v_lo and IF common-mode levels are the window means of the chain runs without ripple in the sign-off run of commit 6b90bf9, extracted core. The testbenches load every IF output with 1 pF and drive rf_in from a 50 ohm source with a 150 fF pad estimate.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
   * - supply vdd
     - 1.08
     - 1.32
     - V
   * - temperature
     - -20
     - 85
     - C
   * - RF input frequency
     - 2.40
     - 2.48
     - GHz
   * - RF input level for the compression row
     -
     - -28
     - dBm

LO input
~~~~~~~~

The LO phases enter at the switch gates, which are biased at v_lo inside the IP, so every phase must reach its gate through a series capacitor. The testbench's LO driver stands for the SoC's LO chain. It makes 25 % phases with 40 ps edges, buffers them with a first inverter of 32/16 um at l = 0.3 um and an output inverter of 64/32 um at l = 0.26 um on the 1.2 V rail, and couples each phase through a cap_cmim of 13 by 13 um. The LO chain that drives the IP must meet the following.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Requirement
   * - frequency
     - 2.40 to 2.48 GHz (2.43 GHz in the testbenches, for a 10 MHz IF at 2.44 GHz)
   * - phases
     - 0, 90, 180 and 270 degrees, each pulse about 25 % of the period
   * - swing at the switch gate
     - about 0.50 of the LO chain's supply at tt (0.60 V pp at 1.2 V)
   * - width of the Q pulses less that of the I pulses
     - at most 1.5 ps (3 sigma)
   * - skew of the Q pulses against the I pulses
     - at most 2 ps (3 sigma)

Each picosecond of extra Q pulse width moves the I/Q gain by -0.10 dB and the I/Q phase by 0.13 degree, and each picosecond of Q delay moves the phase by 0.48 degree. These sensitivities come from two chain runs at tt on the extracted core of commit d29f20b, as recorded in the design notes under "LO driver". The width and skew budget's share of each I/Q limit on the present design is not known.

The swing at the gate depends on the LO chain's supply and on the process. In ``signoff sim`` chain runs without mismatch on the design of commit 817035e the testbench's driver gave 0.60 V pp at the typical corner, 0.39 V pp at the slow corner (1.08 V) and 0.61 V pp at the fast corner (1.32 V), taken from the highest and lowest level of lo_ip over the measurement window, so the ratio of 0.50 in the requirement is that of the typical corner, and the slow and fast corners gave 0.36 and 0.47. The width and skew sensitivities above were measured before the switches were doubled and were not measured again. The peak gate voltage must stay at or below 1.5 V (see `Electrical characteristics`_), so a larger swing than the requirement must not be used.

Sources of the figures
----------------------

Every transistor figure in this datasheet comes from the sign-off run of commit 6b90bf9, extracted core, unless another run is named. That design had switches of 120 um, an 8.8 um LO coupling capacitor and the earlier loop B target, and its reduced netlist left out the capacitance of the nets between the switches and the CG devices. Its extracted devices also carried pre_layout=0, which leaves out the kit's allowance for the gate's coupling to the contacts, so its gains and S11 are not those of the drawn core: with the allowance alone, a design of the same input network read 20.36 dB at tt and 18.80 dB at slow (design notes, "Layout allowance of the extracted devices"). None of these figures is final, and the LO driver, the input network and the replica's bias have changed since. The README gives the figures of the present design from its own sign-off run, and these tables are still to be brought to it. In that run the stacked core (LNA, switches and TIAs) is the drawn layout, extracted by Magic and reduced by ``make extract``, while the inductors, the reference, the replica and its two loops are simulated as schematics. The circuits are the same as at commit d29f20b. The sign-off's own table labels these rows "met on the schematic", although the netlist of every run holds the extracted core. The figures of the real-number model are given apart, under `Real-number model`_, with the runs that made them.

The three corners are these:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives (rsil, cap_cmim)
   * - typical (tt)
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.08 V
     - -20 C
     - wcs
   * - fast
     - ff
     - 1.32 V
     - 85 C
     - bcs

Min and max in the tables below are the least and the greatest value over these three corners, and typ is the typical corner. The power row is the exception, because it is taken at 1.2 V and 27 C at each process corner.

Electrical characteristics
--------------------------

Extracted core, sign-off run of commit 6b90bf9. The chain runs take a -60 dBm tone at 2.44 GHz with the LO at 2.43 GHz, gain high and lob1:0 = 00, and the conversion gain is the differential IF tone over the 2.44 GHz part of v(rf_in).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
   * - conversion gain, I
     - 24.06
     - 24.86
     - 24.95
     - at least 20
     - dB
   * - conversion gain, Q
     - 24.06
     - 24.86
     - 24.96
     - at least 20
     - dB
   * - I/Q gain error, no mismatch
     - -0.017
     - 0.005
     - 0.005
     - within ±0.5
     - dB
   * - I/Q phase error, no mismatch
     - -0.30
     - -0.09
     - -0.09
     - within ±3
     - deg
   * - S11, worst from 2.40 to 2.48 GHz, with the LO held in one state and the IF ports tied (with the LO running the input match is worse, most at the top of the band, and is not given here)
     - -20.84
     - -17.18
     - -14.70
     - at most -9
     - dB
   * - DSB noise figure, estimate
     - 3.18
     - 4.12
     - 5.02
     - at most 12 (stretch 9)
     - dB
   * - gain at -28 dBm less the gain at -60 dBm
     - -0.83
     - -0.31
     - -0.31
     - within ±1
     - dB
   * - supply to differential IF rejection, worst from 1 to 20 MHz
     - 52.36
     - 54.42
     - 54.91
     - at least 35
     - dB
   * - conversion gain with 20 mV pp, 50 MHz ripple, least of I and Q
     - 24.07
     - 24.87
     - 24.95
     - at least 20
     - dB
   * - I/Q gain error with ripple
     - -0.019
     - 0.009
     - 0.009
     - within ±0.5
     - dB
   * - I/Q phase error with ripple
     - -0.23
     - -0.03
     - -0.03
     - within ±3
     - deg
   * - ripple spur against the IF tone
     - -52.98
     - -52.98
     - -49.37
     - at most -20
     - dBc
   * - stack current while running, at the corner's supply
     - 2.33
     - 3.00
     - 3.79
     -
     - mA
   * - switch gate peak, against vss, first pulse after an idle LO included
     - 1.155
     - 1.244
     - 1.244
     - at most 1.5
     - V
   * - switch off level below x + V_th while running
     - 0.117
     - 0.161
     - 0.161
     - at least 0.1
     - V
   * - LNA V_DS over V_DSAT, least while running
     - 62
     - 93
     - 94
     - at least 50
     - mV
   * - drift of v_lo and v_cg between the halves of the chain's window
     - 0.09
     - 0.09
     - 0.25
     - at most 2
     - mV
   * - least phase margin of the bias loops
     - 86.9
     - 89.7
     - 89.7
     - at least 45
     - deg

The noise figure is an estimate from .noise with the LO held in each of its four states, because ngspice has no periodic noise analysis. The ripple in the ripple rows is a 50 MHz square wave with 0.5 ns edges on vdd alone, while the LO driver runs from a clean supply. The supply rejection is measured with eight tones of 8 mV peak at 1, 2, 3, 5, 7, 10, 14 and 20 MHz on vdd, with no RF input.

The sign-off run also holds the gate rating and the LNA headroom at two crossings that the corners leave out.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
   * - switch gate-bulk peak, first pulse after an idle LO included
     - ss, 1.32 V, -20 C, lob1:0 = 11
     - 1.447 V
     - at most 1.5 V
   * - switch gate-source peak, first pulse after an idle LO included
     - ss, 1.32 V, -20 C, lob1:0 = 11
     - 1.184 V
     - at most 1.5 V
   * - LNA V_DS over V_DSAT, least while running
     - ss, 1.32 V, -20 C, lob1:0 = 11
     - 110 mV
     - at least 50 mV
   * - LNA V_DS over V_DSAT, least while running
     - ff, 1.08 V, 85 C
     - 58 mV
     - at least 50 mV

Mismatch
~~~~~~~~

Mismatch is sampled with the PDK's mismatch models and fixed seeds (sample k runs with seed k). The samples include the testbench's LO driver, which stands for the SoC's LO chain. A 3 sigma figure is the sample mean plus or minus three sample standard deviations.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Samples
     - Statistic
     - Result
     - Limit
   * - I/Q gain error
     - 10 at tt (seeds 1 to 10)
     - mean ± 3 sigma
     - -0.128 to 0.130 dB
     - within ±0.5 dB
   * - I/Q phase error
     - 10 at tt (seeds 1 to 10)
     - mean ± 3 sigma
     - -0.89 to 1.02 deg
     - within ±3 deg
   * - supply to differential IF rejection, worst from 1 to 20 MHz
     - 8 at tt and 8 at slow (seeds 1 to 8)
     - worst sample
     - 43.38 dB (slow, sample 5), best 56.48 dB (tt, sample 1)
     - at least 35 dB
   * - ripple spur against the IF tone, 20 mV pp ripple
     - 8 at tt and 8 at slow (seeds 1 to 8)
     - worst sample
     - -42.85 dBc (slow, sample 7), best -53.09 dBc (slow, sample 1)
     - at most -20 dBc

Gain and LO bias settings
-------------------------

The gain pin switches a second rsil load in parallel with each R_L through a PMOS switch. With gain high the PMOS switches are off and the full gain applies. With gain low R_L is halved, which also roughly doubles the frequency of the IF pole.

lob1:0 is a binary code that steps v_lo, and with it the switch gate bias, upward from its nominal value near x + V_th by about 35 mV a step. lob0 adds one step and lob1 two. A higher code lowers the conversion gain and the off margin of the switches and raises their gate peak. The code 00 is the nominal setting. Every limit above is held at 00, except the rows at ss, 1.32 V and -20 C, which are held at 11.

.. list-table::
   :header-rows: 1

   * - gain
     - lob1:0
     - v_lo
     - Conversion gain, least of I and Q
     - I/Q gain, phase
     - Off level below x + V_th
     - Switch gate peak
     - LNA V_DS over V_DSAT
   * - 1
     - 00
     - 0.742 V
     - 24.86 dB
     - 0.005 dB, -0.09 deg
     - 0.161 V
     - 1.244 V
     - 93 mV
   * - 1
     - 01
     - 0.776 V
     - 24.51 dB
     - -0.016 dB, -0.11 deg
     - 0.134 V
     - 1.273 V
     - 103 mV
   * - 1
     - 10
     - 0.812 V
     - 24.04 dB
     - 0.008 dB, -0.04 deg
     - 0.105 V
     - 1.307 V
     - 112 mV
   * - 1
     - 11
     - 0.846 V
     - 23.38 dB
     - -0.009 dB, -0.17 deg
     - 0.077 V (under the 0.1 V limit)
     - 1.338 V
     - 119 mV
   * - 0
     - 00
     - 0.742 V
     - 19.33 dB
     - 0.014 dB, -0.19 deg
     - 0.167 V
     - 1.245 V
     - 97 mV

Typical corner, extracted core, chain runs with a -60 dBm input and no ripple. The first row is from the sign-off run of commit 6b90bf9. The others are from ``signoff sim signoff/rx.toml chain --corner tt --samples 0 --at ripple_vpp=0 --at vdd=1.2 --at temp=27`` with ``--at gain=1 --at lob1=0,1 --at lob0=0,1`` and with ``--at gain=0 --at lob1=0 --at lob0=0``, at commit 5b63bf5, whose circuits and reduced core netlist are those of the sign-off run. That sweep's run at 00 reproduced the sign-off run's figures exactly. Each run took 135 to 169 CPU seconds.

The low-gain setting lowers the gain by 5.5 dB and is not held to the 20 dB of the full-gain rows. At lob1:0 = 11 the off level of the switches misses the 0.1 V of the switch_off_level row even at the typical corner. No sign-off row covers this case, and it is listed with the crossings under `Conditions outside the corners`_.

Supply rejection
----------------

The supply reaches the IF outputs mostly as common mode, because R_L and C_L both return to vdd and the replica moves v_gn and v_cg only as much as the stack needs. The figure shows the rejection at each tone of the supply rejection bench, on I and on Q, at every corner. The rejection at one tone is the ripple's amplitude on vdd over the amplitude of the same tone in the differential output, both taken over the 1 us window that opens 100 ns after the LO starts.

.. figure:: psrr.png

   Supply to differential IF rejection against the ripple frequency. Extracted core, sign-off run of commit 6b90bf9, drawn by ``doc/plots.py`` from the psrr runs at tt, slow and fast without mismatch.

With the 20 mV pp, 50 MHz square ripple on vdd the IF spectrum of the I output at the typical corner is shown below. The tones are taken at every multiple of 10 MHz up to 200 MHz over the chain's 100 ns window (50 to 150 ns). The IF tone lies at 10 MHz and the ripple's fundamental at 50 MHz.

.. figure:: if_spectrum.png

   Spectrum of if_ip - if_in with a -60 dBm input and 20 mV pp, 50 MHz ripple at the typical corner. Extracted core, sign-off run of commit 6b90bf9, drawn by ``doc/plots.py`` from the chain run tt_ripple_vpp_0.02.

Input match
-----------

S11 is taken with the LO held in one state at its running levels and the IF ports tied, so that node x sits at its running level. The input network of the present design (L_g = 12 nH, L_s = 0.35 nH and L_x = 3.8 nH) is tuned on the extracted core with the layout allowance; the curve below is of the earlier network (L_g = 11.5 nH, L_s = 0.45 nH and L_x = 4.6 nH) without it.

.. figure:: s11.png

   S11 against frequency, with the band from 2.40 to 2.48 GHz shaded. Extracted core, drawn by ``doc/plots.py`` from ``signoff sim signoff/rx.toml s11 --corner tt,slow,fast --samples 0`` at commit 5b63bf5, because the s11 bench of the sign-off run did not yet write its sweep. The circuits and the reduced core netlist are those of the sign-off run of commit 6b90bf9, and the worst in-band values (-17.18, -20.84 and -14.70 dB at tt, slow and fast) are the same.

Start-up
--------

The constant-gm reference has its own start-up circuit, and the replica's loops settle the stack bias from it. Start-up is timed from vdd reaching 1.08 V to the moment the stack current stays within 2 % of its final value. It is run for supply ramps of 10 ns, 1 us and 100 us, and once more from the zero-current state with the supply already up. The value given is the slowest of these cases, with the LO idle.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
   * - start-up time, slowest case
     - 0.38
     - 0.73
     - 1.32
     - at most 2
     - us

The receiver's figures hold only once the bias has settled.

Power
-----

The IP's power is that of its vdd pin alone. The LO chain that drives the switch gates is powered from its own supply and is not counted.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Slow process
     - Typical
     - Fast process
     - Limit
   * - supply power at 1.2 V and 27 C, LO running
     - 3.44 mW
     - 4.10 mW
     - 4.90 mW
     - at most 5.8 mW

The stack current follows the constant-gm reference, which moves with the rsil corner, so the power is highest at the fast process corner.

Conditions outside the corners
------------------------------

``make crossings`` ran the s11, stability, startup and chain benches once at each crossing of the supply, temperature and passive ranges that the three corners leave out, on the design of commit d29f20b with the extracted core. The run is recorded in the design notes under "Crossings". Every run started, and the full-gain conversion gain, the I/Q figures, S11, start-up, phase margin and gate peak met their limits at every crossing. Two project rows are missed at some crossings. The case at lob1:0 = 11 with gain high is from the lob sweep under `Gain and LO bias settings`_ and was not part of ``make crossings``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Value
     - Limit
   * - ff, 85 C, 1.08 V, bcs
     - switch_off_level
     - 0.066 V
     - at least 0.1 V
   * - ss, -20 C, 1.08 V, bcs
     - switch_off_level
     - 0.075 V
     - at least 0.1 V
   * - tt, 27 C, 1.2 V, lob1:0 = 11, gain low
     - switch_off_level
     - 0.084 V
     - at least 0.1 V
   * - tt, 27 C, 1.2 V, lob1:0 = 11, gain high
     - switch_off_level
     - 0.077 V
     - at least 0.1 V
   * - ss, -20 C, 1.08 V, bcs
     - lna_headroom
     - 45 mV
     - at least 50 mV

At these crossings the I/Q gain and phase errors stay within 0.05 dB and 0.25 degree. The misses found by ``make crossings`` are listed as open items of the sign-off. They are not mended, because a lower v_lo or loop B target trades against the gate rating and the room at the other corners.

Layout
------

The stacked core (LNA, switches, TIAs, load resistors and capacitors, gain switches, gate bias resistors and R_g) is drawn by ``layout/rx_core.py`` and written to ``build/rx_core.gds`` by ``make layout``. The inductors, the reference and the replica with its loops are not drawn. The core measures 304.6 by 265.5 um (80,879 um²). In the sign-off run of commit 6b90bf9 the core passed KLayout DRC with no violation and LVS with 31 devices and 17 ports matched, and its own chain row (core_chain) read 24.86, 24.06 and 24.95 dB at tt, slow and fast.

.. figure:: rx_core.png

   The drawn core, generated by ``make picture`` from ``build/rx_core.gds``. The LNA is at the bottom on the vss rail, with the switch quad, the CG quad and the IF bus above it. The eight load capacitor plates fill the upper left, the gate bias resistors and R_g lie to the right of the quads, and the load resistors and low-gain switches are at the upper right on the vdd rail.

The switches, the CG devices and the load capacitors are drawn as 2 by 4 common-centroid quads, and the I and Q tracks of every bus are separated by a grounded shield. The core's pins are labels on the metal shapes listed below. The origin is the lower left corner of the core.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Shape, x (um)
     - Shape, y (um)
   * - vss
     - Metal2
     - 0 to 110.0
     - 0 to 3.0
   * - vdd
     - Metal5
     - rail across the full width
     - 261.5 to 265.5
   * - gate (to L_g)
     - Metal2
     - 48.7 to 182.5
     - 4.96 to 6.90
   * - src (to L_s)
     - Metal4
     - 48.6 to 69.0
     - 1.0 to 6.0
   * - x (to L_x)
     - Metal5
     - 51.5 to 58.5
     - 11.3 to 53.7
   * - vgn
     - Metal2
     - 212.0 to 212.5
     - 4.40 to 5.93
   * - vlo
     - Metal4
     - 113.0 to 178.5
     - 37.4 to 38.8
   * - lo_in, lo_ip, lo_qp, lo_qn
     - Metal4
     - 3.5 to 178.5
     - 27.6, 29.2, 32.4 and 34.0 (0.4 um tracks)
   * - vcg
     - Metal4
     - 3.5 to 106.5
     - 76.3 to 77.1
   * - if_in, if_ip, if_qp, if_qn
     - Metal4
     - 3.5 to 288.4
     - 109.9, 112.9, 118.9 and 121.9 (1 um tracks)
   * - gain
     - Metal4
     - 241.6 to 304.1
     - 251.9 to 252.5

The pin shapes were read from ``build/rx_core.gds`` as drawn by ``make layout``. The layout script is unchanged since commit 6b90bf9.

Real-number model
-----------------

The model ``model/rx_frontend.sv`` is a SystemVerilog real-number model of the front end for chip-level simulation in Icarus Verilog (``iverilog -g2012``). It works on the complex envelope u of the RF voltage at the matched input, referred to the LO frequency, so that v(rf_in) = Re{u exp(j 2 pi f_LO t)}. Its gain is the differential IF amplitude over the amplitude of v(rf_in), as for the transistors. The input level in dBm is the available power of a matched input, so -60 dBm is 316.2 uV peak at rf_in. The outputs are updated every T_STEP (0.5 ns by default).

Each step applies, in this order, an odd memoryless compression of the envelope, the LNA's transconductance into node x, the down-conversion into the I and Q TIAs, one real IF pole with the load of the selected gain, and the supply coupling into the common mode and into each differential output.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Type
     - Meaning
   * - rf_re, rf_im
     - input
     - real
     - envelope of v(rf_in), V peak
   * - vdd
     - input
     - real
     - supply, V
   * - gain
     - input
     - logic
     - 1 high gain, 0 low gain
   * - lob[1:0]
     - input
     - logic [1:0]
     - LO bias step, which the model ignores
   * - if_ip, if_in, if_qp, if_qn
     - output
     - real
     - IF outputs, V

.. list-table::
   :header-rows: 1

   * - Parameters
     - Meaning
   * - T_STEP
     - update interval, s
   * - VDD_DC
     - supply against which the ripple is taken, V
   * - VIF_HI, VIF_LO
     - IF common mode at gain high and low, V
   * - G_RE, G_IM
     - short-circuit current into node x per volt at rf_in, where rf_in is taken with x loaded as the running switches load it, S
   * - K3, K5, A2_MAX
     - compression ``c = 1 + K3*a2 + K5*a2**2`` of the envelope, with ``a2 = abs(u)**2`` held at A2_MAX beyond the point where ``abs(u)*c`` stops rising
   * - B_I_RE, B_I_IM, B_Q_RE, B_Q_IM
     - current conversion from node x into the differential I and Q TIAs
   * - RL_HI, FP_HI, RL_LO, FP_LO
     - differential load and IF pole at gain high and low, ohm and Hz
   * - HCM_K0, HCM_K1, HCM_F1
     - supply to common mode, H(s) = (K0 + K1 s/w1) / (1 + s/w1) with w1 = 2 pi F1
   * - HDI_K0, HDI_K1, HDI_F1, HDQ_K0, HDQ_K1, HDQ_F1
     - supply to differential I and Q, in the same form

With K5 = 0 the square of the input IP3 amplitude is ``1/abs(K3)``, and two tones of amplitude A give IM3 products of ``K3*A**3``. The supply couplings are measured at gain high.

Parameters
~~~~~~~~~~

The parameters of one corner are derived from block runs at that corner, never from the chain that the model is compared with. Every block run simulates the extracted core, isolated by what the deck does at its ports, with the real reference, replica and loops for its bias.

.. list-table::
   :header-rows: 1

   * - Block run
     - What it holds
     - Parameters
   * - ``model_lna.sp``, AC
     - the LNA with its input network, x held at the replica's x, the switches off
     - G (short-circuit current into x), RL and FP at both gain settings from a test current into if_ip
   * - ``model_mixer.sp``, transient
     - switches and TIAs running with the LO driver, the LNA carrying only its bias, a 2.44 GHz current into x at the level of -60 dBm to 150 ns and of -28 dBm after it
     - B_I, B_Q, VIF_HI, the core's input resistance at x, and the compression after x
   * - ``model_lna.sp``, transient
     - the LNA with x loaded by the tank and that resistance, 21 levels from -50 to -10 dBm
     - the LNA's compression, and v(rf_in) with x loaded for G
   * - ``model_supply.sp``, AC
     - core, bias and tank with the four LO pins held at one level, x at the replica's x
     - the common-mode and differential supply couplings

K3, K5 and A2_MAX are fitted to the product of the LNA's gain curve and the mixer's, where the mixer's gain falls as 1 + K |i|^2 with the current into x and K is fixed by its -28 dBm window. The fit runs up to the first level that has lost 1 dB. ``benches/model.py`` assembles each block deck (``benches/model_*.sp``) with the netlist that the sign-off simulates, which holds the extracted core, runs ngspice and then ``model/derive.py``. The script writes ``params.svh`` in the run folder, one ``localparam real`` line for each parameter, and the testbench ``model/tb_rx_frontend.sv`` includes it. ``params.svh`` is generated and must not be edited.

Limitations
~~~~~~~~~~~

The model leaves out the following, and a chip simulation that depends on any of them must use the transistor netlist.

- The LO bias step (lob1:0). The transistors lose 0.35, 0.82 and 1.48 dB at codes 01, 10 and 11 (see `Gain and LO bias settings`_), and the model keeps the gain of code 00.
- The LO's own waveform, frequency, phase noise and drive level. The model assumes a correct LO as specified under `LO input`_.
- Part of the compression. At -28 dBm the model loses 0.08, 0.66 and 0.06 dB at tt, slow and fast, where the transistors' compression row loses 0.31, 0.83 and 0.36 dB. The model's 1 dB point and IIP3 are therefore optimistic by a few dB.
- The LO's own mixing of the supply ripple. The differential couplings come from an AC run in a held LO state, where only the layout's asymmetry reaches the differential outputs, so the model rejects supply ripple by about 72 dB against the transistors' 52 to 55 dB.
- Noise of every kind.
- The input match. The model takes the voltage at a matched rf_in and has no input impedance.
- Even-order distortion, DC offsets, and mixing at harmonics of the LO.
- Any frequency response at RF. G, B_I and B_Q are constants, so the gain does not change across the band.
- Start-up and the settling of the bias.
- Modulation of the gain by the supply. The supply ripple is only added to the outputs, with couplings measured at gain high.
- Temperature and supply as continuous variables. One parameter set describes one corner.

Running the model
~~~~~~~~~~~~~~~~~

The sign-off runs the model as the bench ``model`` once per corner. The bench prints the model's figures beside those of one chain run at the same corner, and cg_error_db, the larger difference of the I and Q gains, is held to 1 dB by the row model_gain. To run the model alone in a run folder that holds ``params.svh``::

   iverilog -g2012 -I RUNFOLDER -o RUNFOLDER/tb model/tb_rx_frontend.sv model/rx_frontend.sv
   vvp RUNFOLDER/tb +a1=316.2e-6 +f1=10e6 +a2=0 +f2=0 +gain=1 +vdd=1.2 +ripple=0 +fripple=1e6 \
       +tstart=200e-9 +tstop=300e-9 +out=RUNFOLDER/out.dat

The testbench takes two envelope tones (a1 and a2 in V peak, f1 and f2 as offsets from the LO), the gain pin, the DC supply, ripple tones of a given peak, the time span and the output file. It writes one line for each step, "time if_ip if_in if_qp if_qn", and a last line "end". These commands were run on the ``params.svh`` of the typical corner from ``signoff sim signoff/rx.toml model --corner tt --samples 0`` at commit 884e122.

Model figures
~~~~~~~~~~~~~

The figures below are from ``signoff sim signoff/rx.toml model --corner C --samples 0`` at commit 884e122, on the extracted core, for C = tt, slow and fast. The cases are a -60 dBm tone at +10 MHz for the gains, two equal tones at +10 and +11 MHz for IIP3, a sweep from -60 to -10 dBm in 2 dB steps for the 1 dB point, and eight 8 mV peak tones from 1 to 20 MHz on vdd with no RF for the supply rejection. The chain run is the bench's own, with the chain deck of the sign-off.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - model gain less transistor gain, larger of I and Q (model_gain)
     - 0.19 dB
     - 0.15 dB
     - 0.29 dB
     - at most 1 dB
   * - conversion gain, I and Q, gain high, model
     - 24.67, 24.71 dB
     - 23.91, 23.93 dB
     - 24.68, 24.67 dB
     -
   * - conversion gain, I and Q, gain high, transistors in the same bench
     - 24.87, 24.86 dB
     - 24.06, 24.06 dB
     - 24.95, 24.96 dB
     -
   * - conversion gain, I and Q, gain low, model
     - 18.91, 18.94 dB
     - 18.23, 18.26 dB
     - 18.85, 18.84 dB
     -
   * - I/Q gain and phase error, model (model_iq_gain, model_iq_phase)
     - -0.031 dB, 0.04 deg
     - -0.028 dB, 0.10 deg
     - 0.006 dB, -0.18 deg
     - within ±0.5 dB and ±3 deg
   * - gain at -28 dBm less the gain at -60 dBm, model
     - -0.08 dB
     - -0.66 dB
     - -0.06 dB
     -
   * - the same, switches and TIAs alone (mixer run)
     - -0.05 dB
     - -0.57 dB
     - -0.05 dB
     -
   * - input 1 dB compression point, model
     - -17.4 dBm
     - -26.3 dBm
     - -16.4 dBm
     -
   * - input IP3 per tone, model (iip3_stretch)
     - -7.7 dBm
     - -16.8 dBm
     - -6.8 dBm
     - at least -18 dBm (stretch)
   * - supply to differential IF rejection, worst from 1 to 20 MHz, model
     - 71.7 dB
     - 71.9 dB
     - 71.6 dB
     -
   * - supply to common mode rejection, worst from 1 to 20 MHz, model
     - 0.56 dB
     - 0.46 dB
     - 0.65 dB
     -
   * - CPU time of the bench (block runs, chain and model)
     - 442 s
     - 471 s
     - 492 s
     -

The transistors' own compression row gives -0.31, -0.83 and -0.36 dB at -28 dBm. Read as a pure cubic, those would put the input IP3 near -13.4, -17.6 and -14.0 dBm and the 1 dB point near -23.0, -27.2 and -23.7 dBm. That reading is an estimate from one level, not a measurement, and the model's own figures above are the ones that the rows judge.

.. figure:: gain.png

   Conversion gain against the available input power. The model's curves are from the ``signoff sim`` runs of the model bench at commit 884e122 named above, and the transistors' points are the compression runs of the sign-off run of commit 6b90bf9 (extracted core, the same circuits). Drawn by ``doc/plots.py --only gain`` from ``build/model_and_compression``, a folder that links those runs' model and compression folders. ``make plots`` draws it from one sign-off run once that run holds both.

Plots
-----

``make plots`` installs matplotlib and runs ``doc/plots.py`` on ``build/signoff/rx``. The script takes the run folder as its argument, writes ``gain.png``, ``s11.png``, ``psrr.png`` and ``if_spectrum.png`` into ``doc/``, and fails with a message for every plot whose run or table is missing. ``--only`` draws some of the plots and ``--out`` names another folder for them. Each plot names the run folder it was drawn from. The psrr, spectrum and S11 plots in this datasheet were drawn from the runs named in their captions.

Open items
----------

The sign-off of the front end is open on these items:

- The model leaves out lob1:0, part of the compression and the LO's mixing of the supply ripple, as listed under `Limitations`_.
- The whole sign-off run (``.ci/run``) took 641 CPU minutes and 95 minutes of wall time on 8 cores (psrr 489 minutes in 19 runs, chain 127 minutes in 34 runs), against the 200 CPU minutes that a 2-core CI machine allows. Every looser tolerance, integration method and shorter window that cut the steps moved a figure by more than a tenth of its margin, as recorded in the design notes under "Sign-off CPU time".
- The crossing misses of switch_off_level and lna_headroom listed under `Conditions outside the corners`_.
- The kit's own KLayout LVS deck, run outside CI by ``make kit-lvs``, reports a mismatch on the drawn core for the reasons listed in the design notes under "Kit LVS deck". The sign-off's LVS, which gates, matches.
