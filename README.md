# hawser-column

hawser-column is a column readout channel for a 128-row passive-pixel photodiode array on SKY130 (sky130A). A capacitive transimpedance amplifier (CTIA) holds the bitline at VREF and turns the pixel charge into a voltage at q/Cf (70 fC full scale on a 100 fF MIM capacitor, 0.7 V). A two-capacitor sample-and-hold stores the reset and signal levels, and the difference is formed in the charge domain: at readout the column's capacitors are flipped around a shared two-stage Miller amplifier whose inverting input is a virtual-ground bus, so the 127 other columns on the bus attenuate nothing. The channel is built for a wearable contact imager whose microcontroller and radio switch on the same supply, so the PMOS biases ride AVDD, no signal capacitor sits on AVDD, and the row drivers take their high level from a filtered rail. A SystemVerilog sequencer drives every phase.

```
 pd[i] --|access[i]|--+-- bitline (0.4 pF, 128 switches) --> inn  ctia_ota  out --+--> cds_sh --> column_switch ==> bus_in / bus_out --> readout_amp --> out (2 pF)
                      |                                     VREF --> inp           |      C_R, C_S 3 pF           127 more columns on the bus
                      +---------- ctia_feedback (Cf = 100 fF MIM, reset switch) ----+
 bias_mirror (2 uA bench current) --> CTIA and readout amplifier biases, PMOS biases decoupled to AVDD
 row_rail (16 kOhm, 100 pF) --> vrow, the high level of the row drivers
 readout_sequencer (SystemVerilog, in ngspice through d_cosim) --> phase_driver (CMOS on AVDD) --> switch gates, row select
```

With C_R = C_S the output is Vout = (Vs - Vr) + 2 VREF - V0, where Vs and Vr are the CTIA's signal and reset levels. With VREF = 0.5 V and V0 = 0.65 V a dark pixel reads 0.35 V and a full-scale pixel 1.05 V.

## Results

Worst value over the corners (tt 1.8 V 27 C, ss_cold 1.7 V 0 C, ss_hot 1.7 V 70 C, ff_hot 1.9 V 70 C) from `signoff run signoff/hawser_column.toml` (the run that `make check` makes) on the schematics, with junction areas and estimated wiring, before the core was drawn. The whole-channel benches now simulate ctia_ota, ctia_feedback and cds_sh from their extraction, which costs about 2.8 dB of supply rejection (see `signoff/pending`). There is no model yet.

| Figure | Specification | Worst | Where | Status |
|---|---|---|---|---|
| Full-scale minus dark output, typical | 0.665 to 0.735 V | 0.702 V | tt | met |
| Full-scale minus dark output, every corner | 0.58 to 0.85 V | 0.612 V (0.612 to 0.811) | ss_cold | met |
| Settling of the stored signal to 0.5 mV after the row edge | at most 1.5 us | 1.17 us | ss_hot | met |
| Linear output swing | at least 0.7 V | 0.797 V | ss_cold | met |
| INL, 5 to 95% of full scale, eleven reads | at most 0.3% FS | 0.108% | ff_hot | met |
| AVDD rejection at 1 MHz during transfer | at least 40 dB | 41.5 dB | ff_hot | met |
| Read noise at 70 C, estimate from .noise and kT/C | at most 250 e- | 297 e- (273 to 297) | ss at 70 C | missed, listed |
| Output offset after CDS, mismatch sigma (30 samples) | at most 2 mV | 2.58 mV | tt | missed, listed |
| Power of one column and the shared amplifier | at most 130 uW | 104.9 uW | tt | met |
| CTIA phase margin, whole bitline | at least 60 deg | 86.9 deg | ff_hot | met |
| Sequencer outputs unknown after reset (Icarus) | 0 | 0 | | met |
| Readout amplifier phase margin, 2 pF and the bus | at least 60 deg | 61.1 deg | ff_hot | met |
| Output error under 100 mV, 25 MHz ripple (stretch) | at most 1 mV | 6.57 mV | ss_hot | stretch, missed |
| Settling within 1 us (stretch) | at most 1 us | 1.17 us | ss_hot | stretch, missed |

The project adds rows of its own: every transmission gate under 5 kOhm over 0.3 to 1.4 V at ss_cold (worst 3.2 kOhm), and the CTIA output operating point of each AC bench within 50 mV of VREF (all within 0.2 mV). The read bench also prints dark_mv, the dark output against VZ with bright neighbours (0.6 mV at tt, -2.6 to 3.1 mV over the corners), and history_mv, the change of a dark read after a full-scale one (-0.1 mV at tt, 2.3 mV at ff_hot). The settle bench prints the drift of the stored signal from the leakage of 127 bright neighbours (0.67 mV/us at tt, 1.25 mV/us at ff_hot).

Every row that is not met stands in `signoff/pending` with its reason, together with the parts not built yet: the real-number model, the sequencer's self-checking bench and flow, and the planted faults that come with them.

## Use

```
make read     # a dark and a full-scale read through the whole channel at typical, printed
make check    # what CI runs: build, unit tests, then signoff run on every configuration in signoff/
```

`make check` needs `signoff`, the sign-off command installed on these machines. It is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. While rows or parts stand in `signoff/pending`, the verdict is SIGNOFF OPEN. The other tools are ngspice 45 with its d_cosim code model and ivlng, Icarus Verilog, Verilator (lint), Python 3 with pytest, and the sky130A PDK under `$PDK_ROOT`.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written subcircuit a block, and `column_channel.spice`, the level above |
| `benches/` | ngspice decks (one a bench) and the bench models: photodiodes, bitline wire, row drivers and lines, the 127 further columns on the bus, and the sequencer drive |
| `rtl/` | the readout sequencer |
| `tb/` | the d_cosim wrappers and the reset test bench |
| `hawser/` | measurements that the benches run after ngspice (settling fit, INL, swing, ripple, noise integration, reset test) |
| `tests/` | unit tests of `hawser/`, and `tests/faults/`, the planted faults |
| `layout/` | `draw_core.py`, the klayout.db script that draws ctia_ota, ctia_feedback and cds_sh into `build/layout/` (`make layout`), and `render.py`, which draws `doc/layout.png` (`make doc/layout.png`) |
| `scripts/` | `make_netlists.py`, which writes the netlists that repeat (the 128-row column and array, the sequencer drive and the multi-read decks) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |
