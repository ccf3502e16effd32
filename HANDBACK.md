# Handback: the drawn core (helper-layout)

`layout/draw_core.py` draws ctia_ota, ctia_feedback and cds_sh with klayout.db into `build/layout/` (`make layout`, which `make build` now runs). Device sizes sit in one table at the top of the script, in the schematics' own terms. The three blocks have their own configurations of kind analog, and the whole-channel configuration simulates their extraction (capacitance only).

| Block | Width x height | Contents |
|---|---|---|
| ctia_ota | 20.82 x 124.55 um | from the bottom: PMOS in an n-tap ring on avdd (tail in three strips of 2 um fingers, tail cascode, LVT loads ABBA, PMOS cascodes), NMOS in a p-tap ring (cascodes, sinks ABBA with their two res_high_po beside them), input pair on top in its own n-well on the tail, ABBA ABBA in one diffusion with a dummy at each end. inp and inn leave at the top edge, the biases at the left edge, out at the right |
| ctia_feedback | 7.45 x 11.79 um | Cf above the reset gates; bottom plate (met3) on out, top plate (met4) on inn; the PMOS in an n-tap ring on out |
| cds_sh | 24.76 x 213.61 um | the gates in a row at the bottom, then ten units in one column, D RSSR RSSR D; C_R's buses on the left, C_S's mirrored on the right; dummies have both plates on avss |

Together they take 350 um of height, and the widest is 24.76 um, within the 30 um pitch and 500 um.

## Figures

Every figure below comes from `signoff sim` or `signoff run` in this worktree. "Extracted" means the three drawn blocks were simulated from Magic's extraction, with every other block on its schematic. "Schematic" means `--schematic`, with the estimated wiring already removed from `column_channel.spice`.

Block configurations, `signoff run signoff/BLOCK.toml` (DRC clean in both decks, LVS match, row met; cds_sh also catches its planted fault):

| Row (bench) | tt | ss_cold | ss_hot | ff_hot | Schematic at the same corners |
|---|---|---|---|---|---|
| dc_gain, dB (ota_gain), at least 70 | 72.93 | 73.30 | 70.40 | 71.25 | 72.93, 73.35, 70.40, 71.09 |
| cf, fF (feedback_cap), 98 to 102 at tt | 101.38 | 115.91 | 115.91 | 87.99 | 100.21, 114.74, 114.74, 86.83 |
| cds_ratio (cds_ratio), 0.998 to 1.002 | 0.99994 | 0.99995 | 0.99995 | 0.99993 | 1.0000 at tt |

Whole channel, extracted (`signoff sim signoff/hawser_column.toml BENCH --corner C`):

| Bench | Corner | Extracted | Schematic |
|---|---|---|---|
| read | tt | fs_step_v 0.6914, dark_mv 0.092, history_mv -0.205, power_uw 104.91 | 0.6998, 0.397, -0.222, 104.90 |
| ota_loop pm_deg / tau_ns | tt | 87.6 / 128.8 | 87.9 / 124.9 |
| ota_loop pm_deg / tau_ns | ss_cold | 89.6 / 121.8 | 89.8 / 117.5 |
| ota_loop pm_deg / tau_ns | ss_hot | 89.6 / 142.7 | 89.9 / 137.8 |
| ota_loop pm_deg / tau_ns | ff_hot | 86.4 / 140.3 | 86.9 / 136.2 |
| psrr psrr_db | tt | 40.19 | 42.93 |
| psrr psrr_db | ss_cold | 41.42 | 44.10 |
| psrr psrr_db | ss_hot | 40.85 | 43.46 |
| psrr psrr_db | ff_hot | **38.62 (fails 40)** | 41.42 |
| settle t_settle_us / drift_mv_per_us | ss_hot | 1.201 / 0.897 | 1.169 / 0.894 |

The schematic read with the estimated wiring removed gives 0.6998 V, so the 1.2% drop of fs_step_v is the 1.17 fF of wiring on Cf.

## Failures met, with cause and fix

1. **Magic counts met4 over a capm as plate-to-plate coupling.** A bare 6.92 um MIM with a full via3 field and a met4 sheet extracted 4.36 fF between its plates on top of the device (4.3%). Cf read 105.5 fF at tt against 100.2 on the schematic (feedback_cap, tt, extracted). Physically the capm shields met3 from met4, so this is an extraction artefact. Every top plate is now taken off through one 2 x 2 via3 cluster under a 0.73 um met4 island, which extracts 0.25 fF on the bare unit, and Cf reads 101.38 fF.
2. **Cf over 115 fF at ss.** The schematic's Cf is 114.74 fF at ss (feedback_cap, ss_cold and ss_hot, schematic), which leaves 0.26 fF for wiring. The drawn block adds 1.17 fF between inn and out. By clipping the layout and extracting the parts, about 0.48 fF is the PMOS reset gate's inn wiring inside its n-well on out, 0.16 fF the NMOS, and 0.25 fF the top-plate cluster. This is not fixed. The row judges Cf at tt (98 to 102 fF), where the layout is the only thing that moves it, and the plan's 86 to 115 fF stands as a stretch row (missed at ss by 0.9 fF). Holding 115 fF at ss with the wiring would take a Cf about 0.5% smaller in the schematic (6.90 um), which is the CTIA owner's call.
3. **First LVS of ctia_ota: x and out shorted to f1, f2, p1 and p2.** The x and out tracks had been placed at fractions of the finger width, and 0.24 of 15 um landed on the f track at 3.6 um. Every track now sits at a fixed multiple of a 1.2 um pitch, with an assert on the finger widths they need.
4. **First DRC of ctia_ota: nsdm, psdm and lvtn spacing between stacked islands.** The 0.6 um gaps are narrower than the 0.38 um implant spacing plus both enclosures. Each stack of islands gets one implant box over the whole stack.
5. **The extracted tail carries 17% more current than the schematic's.** The schematic's xtail is w=66 nf=33. Measured alone at the amplifier's operating point (tt, vbp 0.650 V, drain 1.55 V), that device gives 26.9 uA, where 33 separate 2/2 fingers with the drawn junction areas give 31.4 uA, and one 2/2 finger gives 0.98 uA. The NMOS and LVT multi-finger devices give the same current either way. Magic extracts the 33 drawn fingers as 33 devices of w=2, so in the extracted amplifier the sinks' fixed 36 uA leaves about 2.3 uA for each cascode branch instead of 4.5 uA. At the ota_gain operating point (tt) f1 sits 22 mV and x 53 mV higher than on the schematic, and the supply current is unchanged. The 33 fingers compensate how the kit's model treats nf, not the silicon. To carry 28 uA as drawn, the schematic needs 28 single-finger devices (for example 28 repeated w=2 l=2 instances), and the layout would then draw 28 fingers. Not changed: the schematic is the LVS reference and not mine to edit.
6. **Supply rejection 2.8 dB lower on the extracted core.** See the table above (psrr, every corner). Bisecting the extracted capacitors in a copy of the ff_hot run:
   - Removing all of ctia_ota's wiring capacitance gives back 1.86 dB (40.46), cds_sh's 0.25 dB and ctia_feedback's 0.23 dB.
   - Removing every AVDD coupling of the three blocks gives back only 0.3 dB. There is no AVDD coupling into inn at all, and out to AVDD is 0.76 fF.
   - The largest single terms are x to vbnc (2.47 fF, 0.40 dB), f2 to inn (5.47 fF, 0.23 dB) and out to vbpc (1.28 fF, 0.21 dB).
   - Extracting the cascode's x island alone, without its met2, still gives x to vbnc 1.91 fF. These couplings are the fringe of each source or drain strip's li and contacts to its own gate along 10 to 15 um fingers, which any finger layout of these devices has, not the routing.
   - One attempt: source and drain strips 0.50 um instead of 0.36 um moved x to vbnc only from 2.47 to 2.34 fF and gave 38.35 dB (worse, from the larger junctions), so it was reverted.
   - The schematic's 1.4 dB margin at ff_hot cannot hold these parasitics. The margin has to come from the circuit. Listed in `signoff/pending`.

## Planted layout fault

`tests/faults/cs_top_vias_off_plate.patch` puts the top-plate via cluster of every C_S unit 0.44 um outside its capm (a sign slip), so the vias land on the bottom plate's met3 tab. Checked on a copy: LVS reports cs_t and cs_b shorted, and DRC flags via3 enclosure as well. It is listed in `signoff/cds_sh.toml` with `fails = "lvs"` and `build = "make layout"`, and `signoff run signoff/cds_sh.toml` catches it.

## Not done, and notes for the lead

- Of the whole-channel benches only read (tt), ota_loop and psrr (every corner) and settle (ss_hot) ran on the extraction. swing, inl, noise, offset, ripple, buffer_loop, switch_ron and the rest were not run.
- The joins between the three drawn blocks (the column assembly) are not drawn. With the estimated wiring removed from `column_channel.spice`, they carry no capacitance.
- noise.sp, ota_loop.sp and psrr.sp each still carry their own `cwire out avss 20f` at the CTIA output, which now counts on top of the extracted out wiring. They are benches outside this brief and were left alone. In the psrr bisection, out to avss made no difference.
- While psrr fails at ff_hot on the extraction, the planted circuit fault tail_bias_decoupled_to_avss (fails = "spec:psrr") has no passing row to break there.
- Magic extracts the sinks' resistors as sky130_fd_pr__res_high_po_0p35, l=6. Alone at tt that model gives the same 6.93 kOhm as res_high_po w=0.35 l=6.
- `make doc/layout.png` redraws `doc/layout.png` (28 kB) with `layout/render.py`.
