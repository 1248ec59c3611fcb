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
| vdd, vss | supply | 1.08 to 1.32 V rail, shared with the baseband logic |
| rf_in | input | single-ended 50 ohm RF input, DC-blocked inside |
| lo_ip, lo_qp, lo_in, lo_qn | input | switch gates at 0, 90, 180 and 270 degrees, biased inside, driven through series capacitors |
| if_ip, if_in, if_qp, if_qn | output | differential I and Q IF, common mode 0.85 to 0.93 V over the corners |
| gain | static input | 1 gives the full gain, 0 halves R_L |
| lob1, lob0 | static input | LO bias step, both low for nominal |

## Results

Every figure below comes from the sign-off run of commit d29f20b (`.ci/run` in a clean clone with an empty HOME, 2026-12-23, 8 cores). In every run the core (lna, mixer_iq and tia_cg) is the drawn layout, extracted by Magic and reduced by `make extract`, and the inductors, the bias, the replica and the loops are their schematics. The sign-off's own table calls the rows "met on the schematic", although the netlist that each run simulated holds the extracted core. The model's figures are from `signoff sim signoff/rx.toml model` at commit 884e122, at each corner, on the same extracted core. Corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs).

| Row | Limit | Typical | Worst (corner) | Status |
|---|---|---|---|---|
| chain_tt, conversion gain at tt | ≥ 20 dB | 24.86 dB | | met |
| chain_ripple, gain with 20 mV pp, 50 MHz ripple | ≥ 20 dB | 24.87 dB | 24.07 dB (slow) | met |
| cg_i, cg_q | ≥ 20 dB | 24.86, 24.86 dB | 24.06, 24.06 dB (slow) | met |
| iq_gain | ±0.5 dB | 0.005 dB | -0.017 dB (fast) | met |
| iq_phase | ±3 deg | -0.09 deg | -0.30 deg (fast) | met |
| iq_gain_mismatch, 3 sigma of 10 samples at tt | ±0.5 dB | | 0.130 dB | met, 0.37 dB margin |
| iq_phase_mismatch, 3 sigma of 10 samples at tt | ±3 deg | | 1.02 deg | met, 1.98 deg margin |
| ripple_iq_gain, ripple_iq_phase | ±0.5 dB, ±3 deg | 0.009 dB, -0.03 deg | -0.019 dB (slow), -0.23 deg (fast) | met |
| ripple_spur | ≤ -20 dBc | -53.0 dBc | -49.4 dBc (fast) | met |
| ripple_spur_mismatch, 8 samples at tt and slow | ≤ -20 dBc | | -42.9 dBc (slow, sample 7) | met, 22.9 dB margin |
| s11, worst from 2.40 to 2.48 GHz | ≤ -9 dB | -17.2 dB | -14.7 dB (fast) | met |
| nf, DSB noise figure (an estimate from .noise) | ≤ 12 dB | 4.1 dB | 5.0 dB (fast) | met |
| nf_stretch | ≤ 9 dB | 4.1 dB | 5.0 dB (fast) | met (stretch) |
| compression, gain change at -28 dBm | ±1 dB | -0.31 dB | -0.83 dB (slow) | met |
| psrr, worst from 1 to 20 MHz | ≥ 35 dB | 54.4 dB | 52.4 dB (fast) | met |
| psrr_mismatch, 8 samples at tt and slow | ≥ 35 dB | | 43.4 dB (slow, sample 5) | met, 8.4 dB margin |
| power at 1.2 V, 27 C | ≤ 5.8 mW | 4.10 mW | 4.90 mW (ff) | met |
| startup, ramps of 10 ns, 1 us and 100 us, and from zero current | ≤ 2 us | 0.73 us | 1.32 us (slow) | met |
| stability, least phase margin of the bias loops | ≥ 45 deg | 89.7 deg | 86.9 deg (slow) | met |
| model_gain, model against transistors | ≤ 1 dB | 0.19 dB | 0.29 dB (fast) | met |
| iip3_stretch, model IIP3 | ≥ -18 dBm | -7.7 dBm | -16.8 dBm (slow) | met (stretch) |

The project adds rows of its own for the cases that a review found. They are judged in the same run.

| Row | Limit | Worst (where) |
|---|---|---|
| gate_rating_bulk, gate_rating_source, switch peak gate-bulk and gate-source voltage, first pulse after an idle LO included | ≤ 1.5 V | 1.447 V and 1.184 V (ss, -20 C, 1.32 V, lob1:0 = 11) |
| gate_peak, the same at every corner | ≤ 1.5 V | 1.244 V (tt) |
| switch_off_level, off level below x + V_th while running | ≥ 0.1 V | 0.117 V (slow) |
| lna_headroom, least LNA V_DS over V_DSAT while running | ≥ 50 mV | 62 mV (slow) |
| lna_headroom_slow_high, at ss, -20 C, 1.32 V, lob1:0 = 11 | ≥ 50 mV | 110 mV |
| lna_headroom_fast_low, at ff, 85 C, 1.08 V | ≥ 50 mV | 58 mV |
| bias_settled, drift of v_lo and v_cg across the chain's window | ≤ 2 mV | 0.25 mV (fast) |
| model_iq_gain, model_iq_phase, the model's I/Q errors | ±0.5 dB, ±3 deg | -0.031 dB (tt), -0.18 deg (fast) |

The drawn core is signed off on its own by `signoff/rx_core.toml` in the same run, with the verdict SIGNOFF PASS: KLayout DRC clean, LVS matched, the extraction check passed, core_chain at 24.06 dB (slow), and the planted layout fault (two switches of the quad swapped between I and Q) caught by LVS. It measures 304.6 by 265.5 um (80,879 um²). The planted circuit faults are the reference's start-up device removed, caught by the startup row, and the Q switches wired to the wrong LO phases in the schematic and the drawn core alike, which the model's mixer run carries into the row model_iq_phase (89.5 deg at tt in a run of the patched copy).

The crossings of the ranges that the corners leave out were run once by `make crossings`, outside CI. There the switch off level misses its 0.1 V at ff, 85 C, 1.08 V (0.066 V), at ss, -20 C, 1.08 V with bcs passives (0.075 V) and at tt with lob1:0 = 11 (0.084 V), and the LNA keeps 45 mV of room at ss, -20 C, 1.08 V with bcs passives. At tt with lob1:0 = 11 and gain high the off level is 0.077 V. These are open items, with their figures in the design notes under "Crossings".

## LO input

The IP takes its four LO phases at the switch gates and biases them at v_lo inside, so each phase must reach its gate through a series capacitor. The testbench's LO driver stands for the SoC's LO chain: 25 % phases with 40 ps edges, a first inverter of 32/16 um at l = 0.3 um and an output inverter of 64/32 um at l = 0.26 um on the 1.2 V rail, and a cap_cmim of 13 by 13 um in series with each gate. The chain that drives the IP must meet the following.

| Parameter | Requirement |
|---|---|
| frequency | 2.40 to 2.48 GHz (2.43 GHz in the benches) |
| phases | 0, 90, 180 and 270 degrees, each pulse about 25 % of the period |
| swing at the switch gate | about 0.50 of the LO chain's supply at tt (0.60 V pp at 1.2 V) |
| width of the Q pulses less that of the I pulses | at most 1.5 ps (3 sigma) |
| skew of the Q pulses against the I pulses | at most 2 ps (3 sigma) |

Each picosecond of extra Q width moves the I/Q gain by -0.10 dB and the phase by 0.13 degree, and each picosecond of Q delay moves the phase by 0.48 degree (chain runs at tt on the extracted core, design of commit d29f20b, in the design notes under "LO driver"). The budget takes about a third of each I/Q row's limit. These sensitivities were not measured again after the switches were doubled and the coupling capacitor widened. The testbench's driver gives 0.60 V pp at tt, 0.39 V pp at the slow corner (1.08 V) and 0.61 V pp at the fast corner (1.32 V) at the gate (``signoff sim`` chain runs without mismatch on the design of commit 817035e). The I/Q gain mismatch at the slow corner misses its row, and the LO requirement for that corner is not yet restated (see ``signoff/pending``).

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
| `make signoff` | every configuration in `signoff/`, as CI runs it |
| `make crossings` | the crossings of the ranges that the corners leave out, once, outside CI (figures in the design notes under "Crossings") |
| `make plots` | installs matplotlib and draws the datasheet's plots from the sign-off run in `build/signoff/rx` |
| `make kit-lvs` | the kit's own KLayout LVS deck on the drawn core, once, outside CI |
| `make picture` | `doc/rx_core.png` from the drawn core |

`.ci/run` installs what it uses, prints the open items, runs `make test`, `make extract` and then the whole sign-off.

The receiver has no logic, because gain and lob1:0 are static pins, so there is no logic bench, reset test or digital flow.

## Model

`model/rx_frontend.sv` is a real-number SystemVerilog model of the front end for chip simulations in Icarus Verilog. It takes the envelope of the RF voltage at rf_in, the supply and the gain pin, and gives the four IF voltages with the conversion gain of each path and gain setting, compression, I/Q imbalance, the IF pole and the supply coupling. Its parameters come from block runs of the extracted core at each corner (`benches/model_*.sp`, derived by `model/derive.py`), and the bench `model` holds it to a chain run at the same corner. The datasheet gives its ports, parameters, figures and what it leaves out.

## CPU time

The time of each run is the time between its deck and its last output in the sign-off run above, with 8 runs sharing 8 cores on one thread each, so it is close to its CPU time.

| Bench | Runs | Each | In all |
|---|---|---|---|
| chain, 150 ns with the LO running | 34 | 197 to 285 s | 127 min |
| psrr, 300 ns with the LO idle, then 1.1 us running | 19 | 1320 to 1789 s | 489 min |
| compression, 300 ns | 3 | 384 to 468 s | 22 min |
| power, 50 ns | 3 | 70 to 81 s | 4 min |
| startup | 9 | 10 to 16 s | 2 min |
| noise | 3 | 7 to 41 s | 1 min |
| s11, stability | 6 | 1 to 5 s | under 1 min |
| core_chain, in `signoff/rx_core.toml` | 3 | 157 to 203 s | 9 min |
| model, block runs, one chain and Icarus (from `signoff sim` at commit 884e122, not the sign-off run) | 3 | 442 to 492 s | 24 min |

The whole `.ci/run` took 95 minutes of wall time and 641 CPU minutes. That is within CI's two hours on 8 cores, but it is more than three times the 200 CPU minutes that a 2-core machine allows, and it is listed as open. The time step is set by the error control at the LO edges, the model evaluation takes 86 % of the time, and each looser tolerance, integration method and shorter window that cut the steps moved a figure by more than a tenth of its margin (see "Sign-off CPU time" in the design notes).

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
