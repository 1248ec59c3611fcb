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

The LNA is an inductively degenerated common-source stage matched to 50 ohm. Its current is steered by a four-phase 25 % LO into one of four common-gate TIAs at a time, each loaded by an rsil R_L of 400 ohm and a 10 pF cap_cmim whose pole lies near 40 MHz. L_g, L_s and L_x are lumped Q-10 inductors outside the core. The gain pin halves R_L (about -6 dB), and lob1:0 step the switch gate bias by about 35 mV.

## Ports of rx_frontend

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V rail, shared with the baseband logic |
| rf_in | input | single-ended 50 ohm RF input, DC-blocked inside |
| lo_ip, lo_qp, lo_in, lo_qn | input | switch gates at 0, 90, 180 and 270 degrees, biased inside, driven through series capacitors |
| if_ip, if_in, if_qp, if_qn | output | differential I and Q IF, common mode about vdd - 0.3 V |
| gain | static input | 1 gives the full gain, 0 halves R_L |
| lob1, lob0 | static input | LO bias step, both low for nominal |

## Results

Every figure below comes from the schematic (transistors with estimated wire loads), from the sign-off run `signoff run signoff/rx.toml` of commit c0a233d on 2026-12-22. The core is not drawn yet, so no figure comes from an extracted layout, and the real-number model does not exist yet. Corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs).

| Row | Limit | Typical | Worst corner | Status |
|---|---|---|---|---|
| chain_tt, conversion gain at the typical corner | ≥ 20 dB | 23.15 dB | | met |
| chain_ripple, gain with 20 mV pp, 50 MHz ripple | ≥ 20 dB | 23.15 dB | 22.49 dB (slow) | met |
| cg_i, cg_q, conversion gain on I and on Q | ≥ 20 dB | 23.15, 23.15 dB | 22.46, 22.48 dB (slow) | met |
| iq_gain, I/Q gain mismatch | ±0.5 dB | 0.005 dB | -0.026 dB (slow) | met |
| iq_phase, I/Q phase error | ±3 deg | 0.08 deg | -0.34 deg (slow) | met |
| iq_gain_mismatch, 3 sigma of 10 samples | ±0.5 dB | 1.12 dB | | missed, pending |
| iq_phase_mismatch, 3 sigma of 10 samples | ±3 deg | -5.5 deg | | missed, pending |
| ripple_iq_gain, ripple_iq_phase | ±0.5 dB, ±3 deg | -0.037 dB, 0.04 deg | -0.31 deg (slow) | met |
| ripple_spur, 20 mV pp, 50 MHz ripple | ≤ -20 dBc | -42.7 dBc | -42.7 dBc (tt) | met |
| ripple_spur_mismatch, 8 samples at tt and slow | ≤ -20 dBc | | -34.0 dBc (tt sample) | met |
| s11, worst from 2.40 to 2.48 GHz | ≤ -9 dB | -12.7 dB | -11.8 dB (fast) | met |
| nf, DSB noise figure (an estimate) | ≤ 12 dB | 4.7 dB | 6.8 dB (fast) | met |
| nf_stretch | ≤ 9 dB | 4.7 dB | 6.8 dB (fast) | met (stretch) |
| compression, gain change at -28 dBm | ±1 dB | -0.04 dB | -0.20 dB (fast) | met |
| psrr, 1 to 20 MHz | ≥ 35 dB | 66.9 dB | 65.7 dB (fast) | met |
| psrr_mismatch, 8 samples at tt and slow | ≥ 35 dB | | 29.2 dB (tt sample) | missed, pending |
| power at 1.2 V, 27 C | ≤ 5.8 mW | 4.09 mW | 4.87 mW (ff) | met |
| startup, ramps of 10 ns, 1 us and 100 us | ≤ 2 us | 0.79 us | 1.15 us (slow, 10 ns) | met |
| stability, least phase margin of the bias loops | ≥ 45 deg | 62.8 deg | 62.5 deg (slow) | met |
| model_gain, model against transistors | ≤ 1 dB | | | not built, pending |
| iip3_stretch, model IIP3 | ≥ -18 dBm | | | not built |

The run's verdict was SIGNOFF FAIL, because the three missed rows were not yet listed as open. With them in `signoff/pending` the verdict is SIGNOFF OPEN, which is not a sign-off. Without mismatch the circuit is symmetric, so the I/Q and supply rejection rows are met by a wide margin at every corner, and the mismatch samples are what they miss.

The stack carries 3.04 mA at the typical corner against 16 times the replica's 2.95 mA, 2.44 mA at the slow corner and 3.81 mA at the fast one, because the constant-gm reference moves as 1/R. The switches' peak gate-source voltage is 1.10 V and their peak gate-bulk voltage 1.44 V at the slow corner, within the kit's 1.6 V.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. It runs every bench at every corner and mismatch sample that the locked limits in `signoff/rx.limits.toml` name, and holds each figure to its limit. Only a run whose last line is `SIGNOFF PASS` is signed off. Every row that is not met yet, and every part of the specification that is not built yet, is listed with its reason in `signoff/pending`, which CI prints.

Set-up commands:

| Command | What it does |
|---|---|
| `make chain` | runs the main job, the whole chain at the typical corner (`signoff sim signoff/rx.toml chain --corner tt`) |
| `make test` | runs the tests of the project's own measurement code (`python3 -m pytest tests -q`) |
| `make sim BENCH=psrr CORNER=slow` | one bench at one corner |
| `make signoff` | the whole sign-off, as CI runs it |

`.ci/run` installs what it uses, prints the open items, runs `make test` and then the whole sign-off.

## CPU time

Measured in the sign-off run above, with 8 runs sharing 8 cores (one thread each), at the typical corner.

| Bench | Runs in CI | CPU each | Planned |
|---|---|---|---|
| chain, 150 ns | 32 | 155 s | 60 s |
| s11 | 3 | under 1 s | 10 s |
| noise | 3 | 9 s | 30 s |
| compression, 300 ns | 3 | 285 s | 90 s |
| psrr, 1.05 us | 19 | 1190 s | 240 s |
| power, 50 ns | 3 | 63 s | 20 s |
| startup | 9 | 4 to 7 s | 30 s |
| stability | 3 | 2 s | 10 s |

The whole sign-off took 4226 s of wall time, about 470 CPU minutes. That fits CI's two hours on 8 cores but not on 2. The time step is set by the 20 ps LO edges (about 1.6 ps on average), so the transient benches already save only what their measures need and hold a 10 ps maximum step, and the windows were shortened to 100 ns. A looser tolerance was tried and rejected (see doc/notes.rst).

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file: ind_q10, lna, mixer_iq, tia_cg, rx_core, bias_cgm, ota_n, ota_p, replica, rx_frontend |
| benches/ | ngspice decks of the benches, the bench's LO driver, and ifmeasure.py, which turns the decks' waveforms into figures |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | tests of ifmeasure.py, and the small noise table that one of them reads |
| doc/ | the design review table and the design notes |
