# Handback: the drawn core brought up to the new CTIA and sample-and-hold (helper-layout2)

`layout/draw_core.py` now draws the schematics as they stand after the CTIA's second pole and the 4 pF sample capacitors. The size table holds every device in the schematics' own terms: tail w=70 nf=35, sinks w=61 nf=4 with res_high_po l=5.23, NMOS cascodes l=3, the new xcore (cap_mim_m3_1 w=19.08 l=38.8) and xrcore (res_high_po w=0.35 l=56), and C_R and C_S units of 19.08 x 25.85 um. No schematic was edited.

## What changed in the drawing

ctia_ota:

- The tail is drawn in five strips of seven 2 um fingers (35 fingers), 9.4 um lower than the three strips of eleven.
- The cascode drains on the shared inner strips of xcasn2 and xcasp2 are now `core`, with the same two met2 tracks the first cut used for out.
- The p-tap ring now holds, from the bottom: the NMOS cascodes, the core capacitor, and the sinks with their resistors. The capacitor sits right above the cascodes, so core reaches its top plate through one short met3 bar, one via3 and a met4 strap to the top-plate via cluster at the capacitor's lower right corner. The bottom plate (met3) is on avss and is stacked down to the ring on the left at three points.
- f1, f2 and tail run under the capacitor on their met2 tracks. The avss bottom plate sits between them and the core plate, so none of them couples to core there (core to f1 0.46 fF and core to tail 0.22 fF in the whole block).
- xrcore runs straight up the right side of the ring, 56 um between its heads, with its core head level with the core met3 bar below the capacitor and its out head beside the sinks, from where out leaves on met3 at the right edge. It stays over the p-substrate inside the avss ring, and no part of core or the resistor is over or beside the avdd n-well.
- The sinks' resistors keep their place to the right of the sinks. Their avss tie on met1 crosses the body of xrcore.

cds_sh: only the unit size changed (19.08 x 25.85 um, pitch 27.45 um). The column is still D RSSR RSSR D with C_R's buses and gates on the left and C_S's mirrored on the right, the dummies on avss, and each gate at the foot of its own buses. The C_S gate's PMOS n-well ring carries the `vwell` label, which LVS matches to the schematic's port.

ctia_feedback is unchanged.

| Block | Width x height | Area (signoff) |
|---|---|---|
| ctia_ota | 24.02 x 162.31 um | 3899.5 um2 |
| ctia_feedback | 7.45 x 11.79 um | 87.8 um2 |
| cds_sh | 24.76 x 281.31 um | 6965.2 um2 |

Together the blocks are 455.4 um high and at most 24.76 um wide, within the 30 um pitch and 500 um.

The planted fault `tests/faults/cs_top_vias_off_plate.patch` keeps its note and its slip (the C_S top-plate vias 0.44 um outside the capm). Only its hunk header moved, from line 641 to 672.

## Figures

"Extracted" means ctia_ota, ctia_feedback and cds_sh simulated from Magic's extraction (capacitance only) with every other block on its schematic. "Schematic" means the same bench with `--schematic`.

Block configurations, `signoff run signoff/BLOCK.toml` (every one SIGNOFF PASS: zero DRC errors in the KLayout deck and in Magic's full rules, LVS match, row met):

| Row (bench) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| dc_gain, dB, at least 70 (ota_gain), extracted | 73.91 | 74.44 | 70.90 | 71.51 |
| dc_gain, dB (ota_gain), schematic, `signoff sim signoff/ctia_ota.toml ota_gain --corner C --schematic` | 73.91 | 74.59 | 71.02 | 71.23 |
| cf, fF, 98 to 102 at tt (feedback_cap), extracted | 101.38 | 115.90 | 115.91 | 87.99 |
| cds_ratio, 0.998 to 1.002 (cds_ratio), extracted | 0.99995 | 0.99995 | 0.99995 | 0.99994 |

In the extraction (`signoff extract signoff/BLOCK.toml`), no capacitor joins avdd to inn in any of the three blocks (budget 1.3 fF), and core couples 0.64 fF to avdd and 1.22 fF to vbpc, the same order as the first cut's out.

The cds_sh run also caught the planted fault: "caught by lvs:cds_sh: the ports cs_t and cs_b are shorted". cf_corners is a stretch row and is still missed at ss by 0.9 fF, as in the first cut (the block is unchanged).

Supply rejection, `signoff sim signoff/hawser_column.toml psrr --corner C` (and `--schematic`), limit 40 dB:

| Corner | psrr_db extracted | psrr_db schematic | Cost of the drawn core |
|---|---|---|---|
| tt | 43.53 | 46.14 | 2.61 dB |
| ss_cold | 44.37 | 46.87 | 2.50 dB |
| ss_hot | 44.54 | 47.02 | 2.48 dB |
| ff_hot | 42.52 | 45.30 | 2.78 dB |

The row is met at every corner on the extracted core, with 2.5 dB of margin at ff_hot. The schematic gives 45.30 dB at ff_hot, not the 42.6 dB the brief quotes.

Read at tt, `signoff sim signoff/hawser_column.toml read --corner tt` (and `--schematic`):

| Figure | Extracted | Schematic |
|---|---|---|
| fs_step_v (read_typical, 0.665 to 0.735 V) | 0.6908 | 0.6990 |
| dark_mv | -5.97 | -5.62 |
| history_mv | -2.11 | -1.44 |
| dark_70c_mv | -1.32 | -1.56 |
| power_uw (at most 130) | 121.29 | 121.27 |
| column_settle_mv | 0.010 | 0.009 |

The 1.2% lower step on the extraction is Cf's 1.2 fF of wiring, as in the first cut.

## Where the 2.8 dB of supply rejection goes

psrr passes on the extraction, so no repair was attempted. To know where the margin goes, copies of the extracted ff_hot psrr run were simulated with parts of the extraction removed (plain ngspice on the deck that `signoff sim` wrote, one thread):

| Copy of the extracted ff_hot run | psrr_db |
|---|---|
| as extracted | 42.52 |
| every wiring capacitor of ctia_ota removed | 45.00 |
| the 35 extracted tail fingers replaced by the schematic's xtail (w=70 nf=35) | 43.62 |
| ctia_ota's capacitors on x removed | 43.81 |
| ctia_ota's capacitors on core removed | 43.25 |
| ctia_ota's capacitors on f2 removed | 42.85 |
| ctia_ota's capacitors on inn removed | 42.82 |
| ctia_ota's capacitors on p2 removed | 42.37 |
| x to vbnc alone removed (3.38 fF) | 43.16 |
| x to f1 alone removed (3.18 fF) | 42.56 |
| x to avdd alone removed (7.28 fF) | 42.51 |
| core to vbnc alone removed (3.36 fF) | 42.50 |

The largest single term is x to vbnc, 0.64 dB for 3.38 fF (2.47 fF in the first cut; the cascode gates are now 3 um long instead of 1.5 um, under the x strips' li and met1 and the two x tracks). If the margin is ever needed, that is where to start: contact the x strips of xcasn1 only near the two x tracks instead of along the whole 15 um finger. x to avdd and core to vbnc cost nothing, since x follows AVDD and vbnc is quiet.

Most of the cost is ctia_ota's own wiring, as in the first cut. The remaining 0.3 dB is the drawn tail and the wiring of the other two blocks. The tail also makes the amplifier more sensitive to its wiring (see the first item below).

## Failures met

The new drawing passed DRC in both decks and LVS on its first run, so there is no layout failure to record. One run failed for a tool reason: a second `signoff sim` of the psrr bench started while the first was running stopped with "another run is using build/signoff/hawser_column.sim.psrr; give another --out". Two runs of one bench at once each need their own `--out` folder.

## Found in a file I may not touch

- **The drawn tail carries 17% more current than the schematic's xtail.** At tt in a unity-gain copy of the amplifier on the bias mirror (2 uA), the schematic's xtail (w=70 nf=35) carries 28.5 uA and each NMOS cascode 6.2 uA (`@m.xota.xtail...[id]`, `@m.xota.xcasn2...[id]`). Magic extracts the 35 drawn fingers as 35 devices of w=2 l=2, which together carry 33.3 uA at the same gate and drain voltages (0.951 uA each, the same as the 1 uA reference's single finger). The sinks are unchanged at 20.4 uA and the supply current is the same (41.0 against 40.9 uA), so in the extracted amplifier each cascode branch carries about 3.9 uA instead of 6.2 uA, x sits 45 mV higher and f1 and f2 19 mV higher. The schematic's comments (tail 33 uA, cascodes 3.9 uA, "a finger of this 35-finger device carries about 5% less than the single-finger diode") describe the drawn devices, not what the kit's nf model gives for xtail. The lower cascode current also makes the amplifier more sensitive to its wiring: the schematic's xtail in the extracted netlist gives back 1.1 dB of psrr at ff_hot. The first cut reported the same thing for w=66 nf=33. For the schematic to simulate the drawn tail, xtail needs to be 35 repeated single-finger w=2 l=2 instances (LVS merges them); that is the CTIA owner's call, and it moves the schematic's slew rate, gain and psrr.
- `signoff/pending` still listed psrr as unmet on the extracted core with the first cut's figures. The row is met at every corner now, so it was removed.
- The read bench prints column_settle_mv 0.01, and signoff reports the row column_settle as "not measured" because the value looks like it is not in mV. The figure is plausible (the full-scale output held 3 us reads the same 1.0486 V as at the end of the slot). The configuration needs `as_printed = ["column_settle_mv"]` on the read bench, or the bench a different unit; I left `signoff/hawser_column.toml` alone.
- The README's results still say the extraction costs about 2.8 dB of supply rejection with psrr pending; that is now met at 42.5 dB worst.
- `benches/cds_ratio.sp` still drives the port that is now vwell from a node called avdd. Only the name is stale.

## Not run

Of the whole-channel benches only psrr (every corner) and read (tt) ran, as the brief asks. ota_loop, settle, swing, inl, noise, offset, ripple, startup and the rest were not run on the new extraction. The joins between the three blocks are still not drawn.
