# hawser-column

hawser-column is a column readout channel for a 128-row passive-pixel photodiode array on SKY130 (sky130A). A capacitive transimpedance amplifier (CTIA) holds the bitline at VREF and turns the pixel charge into a voltage at q/Cf (70 fC full scale on a 100 fF MIM capacitor, 0.7 V). A two-capacitor sample-and-hold stores the reset and signal levels, and the difference is formed in the charge domain: at readout the column's capacitors are flipped around a shared two-stage Miller amplifier whose inverting input is a virtual-ground bus, so the 127 other columns on the bus attenuate nothing. The channel is built for a wearable contact imager whose microcontroller and radio switch on the same supply, so the channel rejects that supply in every phase of the read: the PMOS biases ride AVDD, no signal capacitor sits on AVDD, no n-well on AVDD touches a virtual-ground node (both input pairs have their wells on their tails), and the row drivers, the gates that touch a held signal and the bus switches take their high level from a filtered rail. A SystemVerilog sequencer drives every phase.

```
 pd[i] --|access[i]|--+-- bitline (0.4 pF, 128 switches) --> inn  ctia_ota  out --+--> cds_sh --> column_switch ==> bus_in / bus_out --> readout_amp --> out (2 pF)
                      |                                     VREF --> inp           |      C_R, C_S 4 pF           127 more columns on the bus
                      +---------- ctia_feedback (Cf = 100 fF MIM, reset switch) ----+
 bias_mirror (2 uA bench current) --> CTIA and readout amplifier biases, PMOS biases decoupled to AVDD
 row_rail (16 kOhm, 100 pF) --> vrow, the high level of the row drivers
 readout_sequencer (SystemVerilog, in ngspice through d_cosim) --> phase_driver (CMOS on AVDD) --> switch gates, row select
```

With C_R = C_S the output is Vout = (Vs - Vr) + 2 VREF - V0, where Vs and Vr are the CTIA's signal and reset levels. With VREF = 0.5 V and V0 = 0.65 V a dark pixel reads 0.35 V and a full-scale pixel 1.05 V.

## Results

Worst value over the corners (tt 1.8 V 27 C, ss_cold 1.7 V 0 C, ss_hot 1.7 V 70 C, ff_hot 1.9 V 70 C, with mismatch where the row asks) from `signoff run signoff/hawser_column.toml` of 2026-12-23 on commit 8f1ae19, run by `.ci/run` in a clean clone. Every whole-channel bench simulates ctia_ota, ctia_feedback and cds_sh from their extracted layout (capacitance only); the bias mirror, row rail, phase drivers, column switch, readout amplifier and pixel column are schematics with junction areas and estimated wiring. signoff's table calls each row "met on the schematic" because the configuration is of kind models; the block rows below say where a block alone was judged.

| Figure | Specification | Worst | Where | Status |
|---|---|---|---|---|
| Full-scale minus dark output, typical | 0.665 to 0.735 V | 0.691 V | tt | met |
| Full-scale minus dark output, every corner | 0.58 to 0.85 V | 0.604 V (0.604 to 0.798) | ss_cold | met |
| Settling of the stored signal to 0.5 mV after the row edge | at most 1.5 us | 1.41 us | ss_hot | met |
| Linear output swing | at least 0.7 V | 0.702 V | ss_hot | met |
| INL, 5 to 95% of full scale, eleven reads | at most 0.3% FS | 0.162% | ff_hot | met |
| AVDD rejection at 1 MHz during transfer, at the output after CDS | at least 40 dB | 48.5 dB (48.5 to 51.3) | ff_hot | met |
| Read noise at 70 C, estimate from .noise and kT/C | at most 250 e- | 259.4 e- (240.7 to 259.4) | ss at 70 C | missed after three attempts, listed |
| Output offset after CDS, mismatch sigma (30 samples) | at most 2 mV | 0.79 mV | tt | met |
| Power of one column and the shared amplifier | at most 130 uW | 120.9 uW | tt | met |
| CTIA phase margin, whole bitline, lowest of the transfer and reset states | at least 60 deg | 70.2 deg (transfer) | ss_cold | met |
| Readout amplifier phase margin, 2 pF and the bus, both states | at least 60 deg | 65.1 deg | ff_hot | met |
| Sequencer outputs unknown after reset (Icarus) | 0 | 0 | | met |
| Sequencer flow, sky130hd: violations, setup and hold slack (5% derate) | 0, at least 0, at least 0 ns | 0, 7.34 ns, 0.126 ns | slow corner | met |
| Real-number model against a whole-channel read at 50% of full scale (model against transistors, core extracted) | at most 1% FS | 0.128% (0.020 to 0.128) | ff_hot | met |
| Sequencer self-checking bench around the model, failures (Verilator) | 0 | 0 (7 cases) | | met |
| Output error under 100 mV, 25 MHz ripple, worst of eight phases (stretch) | at most 1 mV | not measured in this run (time-out); 3.88 mV (2.69 to 3.88) outside signoff | ff_hot | stretch, missed |
| Settling within 1 us (stretch) | at most 1 us | 1.41 us | ss_hot | stretch, missed |

In that run the ripple bench's eight-phase transient (133 us with 1 ns edges) had not finished after signoff's 30 minutes at any corner, so the stretch row has no figure there. The same decks of that run, given to ngspice directly with no time limit, give the figures in the table.

Rows of the project's own, from the same run: the AVDD rejection of the whole read at 1 MHz, the output after CDS and the column state added in magnitude, at least 40 dB (43.7 dB at ff_hot); the largest change of the full-scale output under a 100 mV AVDD droop with a 1 ns edge in the reset phase, during transfer, 70 ns before the signal sample or in the middle of the column slot, at most 1 mV (0.76 mV at ff_hot); every transmission gate under 5 kOhm over 0.3 to 1.4 V at ss_cold (3.21 kOhm); the CTIA output operating point of each AC bench within 50 mV of VREF (within 0.2 mV); the first dark read after AVDD ramps from 0 in 10 us within 10 mV of VZ (-3.8 to -7.9 mV) and the first full-scale step within 2 mV of the steady-state one (-0.26 to 1.88 mV); the full-scale output at the end of the 2.5 us column slot within 0.5 mV of its value with col held 3 us (at most 0.020 mV); and, on the readout amplifier alone, an input offset sigma of 0.41 mV (at most 0.5 mV, 30 samples) and a 0.75 V step within 0.28 mV of its final value 2.5 us after col (at most 0.5 mV, ss_cold).

The benches also print figures for the datasheet (worst over the corners unless given): the dark output against VZ with bright neighbours, -4.1 to -7.7 mV, most of it the readout amplifier's systematic offset doubled by the flip, the same in every column; the change of a dark read after a full-scale one, 3.8 mV at ff_hot; the photodiode's own dark signal on a steady-state read at the default exposure of 8 rows, -0.9 to -5.2 mV against VZ; the droop of a 200% pixel's samples over a product row of 128 slots, -3.3 mV at ff_hot; the drift of the stored signal under 127 bright neighbours, 1.32 mV/us at ff_hot; and the offset of the first frame's read after the global reset, 0.80 mV sigma (-6.1 mV mean) at tt. The datasheet gives the supply rejection of each phase of the read at every corner.

Each drawn block passes DRC and LVS and one row of its own in its configuration (`signoff/ctia_ota.toml`, `ctia_feedback.toml`, `cds_sh.toml`): the OTA's open-loop DC gain (at least 70 dB, 70.9 dB at ss_hot), Cf with its wiring (98 to 102 fF at tt, 101.4 fF; over the corners a stretch row, 115.9 fF at ss_hot against the schematic's 115 fF) and the C_R to C_S ratio (0.998 to 1.002, 0.99994). The layout fault planted in `cds_sh.toml` (a C_S unit's top-plate vias drawn off its plate) is caught by LVS. At the crossings of the ranges that the corners leave out every block works and meets its rows (`make crossings`, table in the design notes); the block-level rows there are signed off in `signoff/crossings.toml`. The channel needs a wake-up time of 15 us after an AVDD ramp of 10 us or slower before rst_n is released.

Four planted faults are [[fault]] entries that CI runs on copies: the CTIA tail bias decoupled to AVSS (caught by the supply rejection row, -8.4 to -5.9 dB), C_R's plate returned to VREF instead of V0 in the level above the blocks (caught by the model row: 21.5 to 21.7% over the four corners, because every block alone is unchanged), a reset pointer that wraps one row late (caught by the sequencer bench, 11 failures) and the C_S vias drawn off their plate (caught by LVS in `signoff/cds_sh.toml`).

Every row that is not met stands in `signoff/pending` with its reason, together with the parts not finished: the hold droop over a whole product row has no bench in CI yet, and the ripple bench runs past signoff's time-out in CI.

## Use

```
make read        # a dark and a full-scale read through the whole channel at typical, printed
make check       # what CI runs: build, unit tests, then signoff run on every configuration in signoff/
make layout      # draws the core into build/layout/ (make doc/layout.png redraws its picture)
make crossings   # each block's shortest bench at the four crossings of the ranges, outside CI
make plots       # the datasheet's plots in doc/, from the folders that make check leaves
make linearity   # the model's full sweep, 0 to 130% of full scale in 0.1% steps, fitted at typical
make inl_plot    # doc/inl.png: that sweep beside the inl bench's eleven transistor reads
make sequencer_bench  # the sequencer's self-checking bench around the model, in Verilator
make flow        # the sequencer through the stock OpenROAD flow on sky130hd, into build/flow/
```

`make check` needs `signoff`, the sign-off command installed on these machines. It is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. While rows or parts stand in `signoff/pending`, the verdict is SIGNOFF OPEN. The other tools are ngspice 45 with its d_cosim code model and ivlng, Icarus Verilog, Verilator, OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout's Python module (`$PYTHON_EXE`), Python 3 with pytest, and the sky130A PDK under `$PDK_ROOT`.

The channel needs 15 us after AVDD is up, for an AVDD ramp of 10 us or slower, before rst_n is released: the bias lines settle about 12 us after the supply (see the design notes). After a much faster ramp they need longer, and the first frame's dark reads at ss and 0 C fall outside the 10 mV start-up row. A row read takes 325 clocks of 20 ns (6.5 us) with one column slot of 2.5 us; a product row of 128 columns takes 24,455 clocks (489 us), one slot of 190 clocks a column.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written subcircuit a block, and `column_channel.spice`, the level above |
| `benches/` | ngspice decks (one a bench) and the bench models: photodiodes, bitline wire, row drivers and lines, the 127 further columns on the bus, and the sequencer drive |
| `rtl/` | the readout sequencer |
| `model/` | the real-number model of one channel |
| `tb/` | the d_cosim wrappers, the reset and frame test benches, the self-checking bench and the model's read bench |
| `hawser/` | measurements that the benches run after ngspice (settling fit, INL, swing, ripple, noise integration, reset test), the model bench and its parameter fit, the sequencer bench and the flow report |
| `flow/` | the OpenROAD flow script and its configuration for the sequencer |
| `tests/` | unit tests of `hawser/` and of the sequencer, and `tests/faults/`, the planted faults |
| `layout/` | `draw_core.py`, the klayout.db script that draws ctia_ota, ctia_feedback and cds_sh into `build/layout/`, and `render.py`, which draws `doc/layout.png` |
| `scripts/` | `make_netlists.py`, which writes the netlists that repeat (the 128-row column and array, the sequencer drive and the multi-read decks) |
| `signoff/` | the channel's configuration with its locked limits, one configuration for each drawn block, the crossings, and the pending list |
| `doc/` | the datasheet with its plots and their script, the design review and the design notes |
