# Sumstack

Sumstack is a 2.4 GHz I/Q receiver front end for a BLE and 802.15.4 SoC on IHP SG13G2. The LNA, the I and Q mixers and four common-gate TIAs are stacked on one bias current drawn straight from the 1.2 V rail, with no LDO. A replica of the stack, biased by a constant-gm reference, sets the LNA gate and the TIA gate voltages, so the stack keeps its headroom as the supply moves and supply ripple stays common mode at the IF outputs.

```
 vdd ──┬────────┬────────┬────────┬─────────────── bias_cgm ─ replica (1/16 stack, loops A and B)
      R_L‖C_L  R_L‖C_L  R_L‖C_L  R_L‖C_L                         │ v_gn   │ v_cg   │ v_lo
       ├ if_ip  ├ if_in  ├ if_qp  ├ if_qn                        │        │        │
      M_CG     M_CG     M_CG     M_CG  ◄── v_cg ─────────────────┼────────┘        │
      M_S      M_S      M_S      M_S   ◄── lo_ip, lo_in, lo_qp, lo_qn (biased at v_lo)
       └────────┴───┬────┴────────┘                              │
                    x ── L_x ── C_x ── vss                       │
 rf_in ── C_in ── L_g ── M_LNA ◄── R_g ◄── v_gn ────────────────┘
                         L_s ── vss
```

The LNA is an inductively degenerated common-source stage matched to 50 ohm. Its current is steered by a four-phase 25 % LO into one of four common-gate TIAs at a time, each loaded by an rsil R_L of 400 ohm and a 10 pF cap_cmim whose pole lies near 40 MHz. L_g, L_s and L_x are lumped Q-10 inductors outside the core. The gain pin halves R_L (5.5 dB less gain at tt), and lob1:0 step the switch gate bias up by about 35 mV a step.

## Ports of rx_frontend

| Port | Direction | Use |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V rail, shared with the baseband logic |
| vss | supply | ground, and the return of the LNA's source inductor L_s |
| rf_in | input | single-ended 50 ohm RF input, DC-blocked inside |
| lo_ip, lo_qp, lo_in, lo_qn | input | switch gates at 0, 90, 180 and 270 degrees, biased inside, driven through series capacitors |
| if_ip, if_in, if_qp, if_qn | output | differential I and Q IF, common mode 0.85 to 0.93 V at tt, slow and fast, and lower at slow_hot |
| gain | static input | 1 gives the full gain, 0 halves R_L |
| lob1, lob0 | static input | LO bias step, both low for nominal |

The 0.35 nH of L_s is the whole inductance from the LNA's source to the ground that the RF source returns to: the inductor, its ground wire and the package's ground return together. Every bench returns L_s to an ideal ground, so an integrator who adds a return path must take it out of L_s. Each 0.1 nH more adds about 13 ohm to the real part of the input (omega_T times L_s, omega_T of the LNA device about 2 pi times 21 GHz at tt), which moves S11 and the gain.

## Results

The figures of this section's text and of the LO input table come from `make ci` as `.ci/run` ran it on commit 65989fc, in a clean clone with an empty HOME (2026-12-24, 8 cores): every row of every receiver bench, the model's included, at the four corners without mismatch samples. In that run every row was met except model_gain, the real-number model's gain against the transistors', which reads 1.148 dB at slow_hot against 1 dB and is listed in `signoff/pending`; the model bench has since left `make ci`. In every run the core (lna, mixer_iq and tia_cg) is the drawn layout, extracted by Magic and reduced by `make extract`, with the kit's layout allowance (pre_layout=1) on every merged device, and the inductors, the bias, the replica and the loops are their schematics. The sign-off's own lines call the rows "met on the schematic", although the netlist that each run simulated holds the extracted core. The mismatch rows of the chain come from the whole sign-off run of commit 29588c4 (`.ci/run` of that commit in a clean clone, the same circuit and chain bench), which was stopped once it was clear that it would not end within CI's time; psrr_mismatch and the receiver's planted faults were not run on this design (see ci_time in `signoff/pending`). Corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C, passives wcs), slow_hot (ss, 1.08 V, 85 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs).

The table below still holds the figures of the sign-off run of commit 29ba1cf, on an earlier design, and is yet to be redrawn. The worst figures of `make ci` on commit 65989fc are: chain_tt 23.83 dB, least gain 23.09 dB (slow), iq_gain 0.0084 dB (slow), iq_phase 0.142 deg (slow_hot), s11 -18.45 dB (slow_hot, LO held and IF ports tied, as the table's row says), nf 5.14 dB (fast), compression -0.369 dB (tt), psrr 63.8 dB (fast), power 5.04 mW (fast), startup 1.34 us (slow), stability 86.7 deg (slow), bias_settled 1.14 mV and bias_settled_ripple 1.94 mV (slow_hot), model_gain 1.148 dB (slow_hot, missed).

| Row | Limit | Typical | Worst (corner) | Status |
|---|---|---|---|---|
| chain_tt, conversion gain at tt | ≥ 20 dB | 24.13 dB | | met |
| chain_ripple, gain with 20 mV pp, 50 MHz ripple | ≥ 20 dB | 24.16 dB | 23.34 dB (slow) | met |
| cg_i, cg_q | ≥ 20 dB | 24.13, 24.14 dB | 23.32, 23.33 dB (slow) | met |
| iq_gain | ±0.5 dB | -0.004 dB | -0.024 dB (fast) | met |
| iq_phase | ±3 deg | -0.001 deg | -0.07 deg (fast) | met |
| iq_gain_mismatch, 3 sigma of 10 samples at tt and slow with the ripple on | ±0.5 dB | -0.158 to 0.207 dB | -0.583 to 0.626 dB (slow) | missed at slow, listed |
| iq_phase_mismatch, 3 sigma of 10 samples at tt and slow with the ripple on | ±3 deg | -0.63 to 0.61 deg | -0.76 to 1.39 deg (slow) | met, 1.61 deg margin |
| ripple_iq_gain, ripple_iq_phase | ±0.5 dB, ±3 deg | 0.006 dB, -0.005 deg | -0.027 dB (slow), -0.031 deg (fast) | met |
| ripple_spur | ≤ -20 dBc | -55.2 dBc | -48.5 dBc (slow) | met |
| ripple_spur_mismatch, 10 samples at tt and slow | ≤ -20 dBc | | -41.1 dBc (slow, sample 9) | met, 21.1 dB margin |
| s11, worst from 2.40 to 2.48 GHz, with the LO held in one state and the IF ports tied (with the LO running the input match is worse, most at the top of the band, and is not given here) | ≤ -9 dB | -16.1 dB | -13.9 dB (fast) | met |
| nf, DSB noise figure (an estimate from .noise) | ≤ 12 dB | 4.2 dB | 5.1 dB (fast) | met |
| nf_stretch | ≤ 9 dB | 4.2 dB | 5.1 dB (fast) | met (stretch) |
| compression, gain change at -28 dBm against the source | ±1 dB | -0.16 dB | -0.69 dB (slow) | met, 0.31 dB margin |
| psrr, worst from 1 to 20 MHz | ≥ 35 dB | 65.4 dB | 53.5 dB (slow) | met |
| psrr_mismatch, 8 samples at tt and slow | ≥ 35 dB | | 41.7 dB (slow, sample 6) | met, 6.7 dB margin |
| power at 1.2 V, 27 C | ≤ 5.8 mW | 4.21 mW | 5.04 mW (ff) | met |
| startup, ramps of 10 ns, 1 us and 100 us, and from zero current | ≤ 2 us | 0.74 us | 1.32 us (slow) | met |
| stability, least phase margin of the bias loops | ≥ 45 deg | 89.5 deg | 86.6 deg (slow) | met |
| model_gain, model against transistors | ≤ 1 dB | 0.06 dB | 0.20 dB (fast) | met |
| iip3_stretch, model IIP3 | ≥ -18 dBm | -6.4 dBm | -15.6 dBm (slow) | met (stretch) |

The compression figure is the gain change referred to half the source EMF, as the specification gives the input as a level. Referred to v(rf_in) it reads -0.53 dB at slow, because the input match itself compresses.

The project adds rows of its own for the cases that a review found. They are judged in the same run.

| Row | Limit | Worst (where) |
|---|---|---|
| gate_rating_bulk, gate_rating_source, switch peak gate-bulk and gate-source voltage, first pulse after an idle LO included | ≤ 1.5 V | 1.477 V and 1.208 V (ss, -20 C, 1.32 V, lob1:0 = 11) |
| gate_peak, the same at every corner | ≤ 1.5 V | 1.237 V (tt) |
| switch_off_level, off level below x + V_th while running | ≥ 0.1 V | 0.140 V (slow) |
| switch_off_level_hot_low, the same at tt, 85 C, 1.08 V | ≥ 0.1 V | 0.0999 V, missed, listed |
| lna_headroom, least LNA V_DS over V_DSAT while running | ≥ 50 mV | 77 mV (slow) |
| lna_headroom_slow_high, at ss, -20 C, 1.32 V, lob1:0 = 11 | ≥ 50 mV | 108 mV |
| lna_headroom_fast_low, at ff, 85 C, 1.08 V | ≥ 50 mV | 59 mV |
| cg_headroom, least V_DS over V_DSAT of the four CG devices while running | ≥ 50 mV | 269 mV (fast) |
| cg_headroom_fast_low, at ff, 85 C, 1.08 V | ≥ 50 mV | 67 mV |
| bias_settled, drift of v_lo and v_cg across the chain's window | ≤ 2 mV | 0.35 mV (slow) |
| bias_settled_ripple, the same with the 20 mV ripple on | ≤ 2 mV | 1.14 mV (tt) |
| model_iq_gain, model_iq_phase, the model's I/Q errors | ±0.5 dB, ±3 deg | 0.022 dB, 0.079 deg (fast) |

In that run the rx configuration ended in SIGNOFF OPEN, with iq_gain_mismatch and switch_off_level_hot_low as its only failures, both listed in `signoff/pending`, and both planted circuit faults caught. The drawn core is signed off on its own by `signoff/rx_core.toml` in the same run: KLayout DRC clean, LVS matched, the extraction check passed, core_chain at 24.13, 23.32 and 24.87 dB at tt, slow and fast, and the planted layout fault (two switches of the quad swapped between I and Q) caught by LVS. It measures 304.6 by 265.5 um (80,879 um²). The planted circuit faults are the reference's start-up device removed, caught by the startup row, and the Q switches wired to the wrong LO phases in the schematic and the drawn core alike, which the model's mixer run carries into the row model_iq_phase.

The crossings of the ranges that the corners leave out are run by `make crossings`, outside CI. On this design they were run one by one with its commands rather than as the target (figures in the design notes under "Crossings"), and only the off level at tt, 85 C, 1.08 V misses, now held by its own row.

## LO input

The IP takes its four LO phases at the switch gates and biases them at v_lo inside, so each phase must reach its gate through a series capacitor. The testbench's LO driver (`benches/lo_driver.sp`) stands for the SoC's LO chain: 25 % phases with 40 ps edges (0.288 of the period at the inverter's input, because the inverter shortens each pulse by about 15 ps), one inverter a phase (PMOS 200 um at l = 0.26 um, NMOS 96 um at l = 0.13 um) on the LO chain's own supply, a cap_cmim of 19 by 19 um in series with each gate, and a cap_cmim of 17 by 17 um from each gate to vss, which holds the swing within about 10 % of its typical fraction of the supply as the gate capacitance moves with the process. The chain that drives the IP must meet the following.

| Parameter | Requirement |
|---|---|
| frequency | 2.40 to 2.48 GHz (2.43 GHz in the benches) |
| phases | 0, 90, 180 and 270 degrees, each pulse about 25 % of the period |
| swing at the switch gate | 0.45 to 0.55 of the LO chain's supply, about 0.50 at tt (0.60 V pp at 1.2 V) |
| width of the Q pulses less that of the I pulses | at most 1.5 ps (3 sigma) |
| skew of the Q pulses against the I pulses | at most 2 ps (3 sigma) |
| settling after the LO starts | the figures hold from 100 ns after the LO starts at lob1:0 = 00 (v_lo and v_cg then drift by less than 2 mV across the next 200 ns), and from 300 ns after at lob1:0 = 11, where v_lo settles with a time constant near 70 ns |

The bench's driver holds the two timing rows itself: the rows lo_q_width and lo_q_skew run it into the core's switches over 10 mismatch seeds at every corner. What it gives at the gate, and what it draws from its supply, in the chain runs of the sign-off run named under Results:

| Corner | LO supply | Swing at the gate | Off level below x + V_th | Peak gate to bulk | LO supply current |
|---|---|---|---|---|---|
| tt | 1.20 V | 0.504 of the supply, 0.605 V pp | 0.234 V | 1.235 V | 7.30 mA |
| slow | 1.08 V | 0.552, 0.596 V pp | 0.224 V | 1.263 V | 6.84 mA |
| slow_hot | 1.08 V | 0.542, 0.586 V pp | 0.238 V | 1.250 V | 6.74 mA |
| fast | 1.32 V | 0.455, 0.600 V pp | 0.230 V | 1.191 V | 7.81 mA |

The LO supply current is the driver's whole draw at 2.43 GHz, four phases, from the LO chain's supply, not from vdd. The stack current follows the replica's: it is 1.060, 1.087, 1.063 and 1.036 times sixteen times the replica's current at tt, slow, slow_hot and fast (3.00, 2.38, 2.65 and 3.83 mA in the stack; the chain prints i_stack_ma and i_replica16_ma). The replica holds its switch on while the core's switches run with the LO; which device carries the 4 to 9 % was not measured.

Each picosecond of extra Q width moves the I/Q gain by -0.10 dB and the phase by 0.13 degree, and each picosecond of Q delay moves the phase by 0.48 degree (chain runs at tt on the extracted core, design of commit d29f20b, in the design notes under "LO driver"). The budget's share of each I/Q row's limit on the present design is not known. These sensitivities were not measured again on the present switches and LO drive.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. It runs every bench at every corner and mismatch sample that the locked limits in `signoff/rx.limits.toml` name, holds each figure to its limit, and for the drawn core (`signoff/rx_core.toml`) also runs DRC, LVS and the extraction check. Only a run whose last line is `SIGNOFF PASS` is signed off. Every row that is not met yet, and every part of the specification that is not built yet, is listed with its reason in `signoff/pending`, which CI prints, and a run whose only failures are listed there ends in `SIGNOFF OPEN`.

On a fresh machine these two commands do the whole set-up:

| Command | What it does |
|---|---|
| `make chain` | the main job: the nominal chain at tt once, with the drawn core extracted if `make extract` has run (about 3 CPU minutes); exits 0 when chain_tt is met |
| `make test` | installs NumPy and pytest and runs the tests of the project's own measurement, reduction, derivation and plotting code and of the model in Icarus Verilog (`python3 -m pytest tests -q`) |

Other targets:

| Command | What it does |
|---|---|
| `make sim BENCH=psrr CORNER=slow` | one bench at one corner |
| `make layout` | draws the core into `build/rx_core.gds` |
| `make extract` | draws and extracts the core, merges the fingers back into the schematic's devices (`build/rx_core.reduced.spice`), and prints the capacitance kept against Magic's |
| `make fingers` | the LNA device's gate capacitance with its fingers merged and one by one, once, outside CI |
| `make signoff` | the whole sign-off: every configuration in `signoff/`, side by side (about two hours on 8 cores) |
| `make ci` | what CI runs: the drawn core's whole sign-off, the receiver's lock check and every row of the receiver's transistor benches at every corner without mismatch samples |
| `make crossings` | the crossings of the ranges that the corners leave out, once, outside CI (figures in the design notes under "Crossings") |
| `make plots` | installs matplotlib and draws the datasheet's plots from the sign-off run in `build/signoff/rx` |
| `make kit-lvs` | the kit's own KLayout LVS deck on the drawn core, once, outside CI |
| `make picture` | `doc/rx_core.png` from the drawn core |

`.ci/run` installs what it uses, prints the open items, and runs `make test` and `make ci`. The whole sign-off takes about two hours on 8 cores, more than CI may take, so `make ci` runs the drawn core's whole sign-off, the receiver's lock check and every row of the receiver's transistor benches at every corner without the mismatch samples, side by side (50 minutes in the `.ci/run` of commit 65989fc); the mismatch rows, the model's rows and the receiver's planted faults are judged only by `make signoff`, outside CI (ci_time in `signoff/pending`).

The receiver has no logic, because gain and lob1:0 are static pins, so there is no logic bench, reset test or digital flow.

## Model

`model/rx_frontend.sv` is a real-number SystemVerilog model of the front end for chip simulations in Icarus Verilog. It takes the envelope of the RF voltage at rf_in, the supply and the gain pin, and gives the four IF voltages with the conversion gain of each path and gain setting, compression, I/Q imbalance, the IF pole and the supply coupling. Its parameters come from block runs of the extracted core at each corner (`benches/model_*.sp`, derived by `model/derive.py`), and the bench `model` holds it to a chain run at the same corner. The datasheet gives its ports, parameters, figures and what it leaves out.

## CPU time

The time of each run is the time between its deck and its last output in the sign-off run above, with 8 runs sharing 8 cores on one thread each, so it is close to its CPU time.

| Bench | Runs | Each | In all |
|---|---|---|---|
| chain, 150 ns with the LO running | 29 | 116 to 254 s | 82 min |
| psrr, 300 ns with the LO idle, then 1.1 us running | 19 | 1088 to 1489 s | 374 min |
| compression, 300 ns | 3 | 266 to 309 s | 15 min |
| power, 50 ns | 3 | 50 to 62 s | 3 min |
| startup, with a 20 ns running pre-run for the held LO level | 9 | 35 to 50 s | 6 min |
| noise, with the pre-run | 3 | 39 to 74 s | 3 min |
| s11, stability, with the pre-run | 6 | 28 to 56 s | 4 min |

The model bench (block runs, one chain run and Icarus) took 544 s at tt in a `signoff sim` run of commit 817035e, and the rx_core configuration runs the chain once more at each corner. The whole `.ci/run` took 78 minutes of wall time on 8 cores, and the sign-off's bench runs without the model and the faults add up to 486 CPU minutes. That is within CI's two hours on 8 cores, but far more than a 2-core machine allows, and it is listed as open. The time step is set by the error control at the LO edges, the model evaluation takes 86 % of the time, and each looser tolerance, integration method and shorter window that cut the steps moved a figure by more than a tenth of its margin (see "Sign-off CPU time" in the design notes).

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file: ind_q10, lna, mixer_iq, tia_cg, rx_core, bias_cgm, ota_n, ota_p, replica, rx_frontend |
| benches/ | ngspice decks of the benches, the bench's LO driver and held LO states, ifmeasure.py, which turns the decks' waveforms into figures, the corners of `make crossings`, and the model's block decks with model.py, its bench command |
| model/ | the real-number model and its testbench, derive.py, which writes its parameters from the block runs, and simulate.py and measure.py, which run it in Icarus and measure it |
| layout/ | rx_core.py, the klayout.db script that draws the core, reduce.py, which merges the extracted fingers, and plot.py for the picture |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| tests/ | tests of the measurement, reduction, derivation and plotting code and of the model, their small input files in tests/cases, and the planted faults in tests/faults |
| doc/ | the datasheet with its plots and plots.py, which draws them, the design review table, the design notes and the picture of the drawn core |
