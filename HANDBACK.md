# Handback: sequencer column scan, frame pacing and self-checking bench

The sequencer now ends each row read in a column scan, paces frames with blank rows, and tells a converter when to sample. With its reset values it puts out exactly what it did before, clock for clock, so the whole-channel benches are unchanged. A self-checking Verilator bench runs it around the channel model, and a planted logic fault shows that the bench catches a reset pointer that wraps one row late.

The real-number model (`model/hawser_channel_model.sv` on `helper-model`) did not exist while this was done. The sequence checks are finished and pass. The model checks are written into the bench, but they have only run against an ideal stand-in kept in `build/` (not committed). Until the model is merged, `sequencer_bench` cannot build and signoff reports it as not measured.

## How the scan and the frame work

A read runs its CTIA phase as before. At t_bus_rst_off the first slot begins: bus_rst opens and col_addr takes the column number, col rises one clock later, col_valid is high in the last clock of col, col falls and bus_rst closes one clock later. For every further column the tick counter is set back to t_bus_rst_off after t_slot clocks, so registers 16 to 19 repeat each slot. The row period is t_period + (n_columns - 1) t_slot. rst stays closed through the scan because t_rst_on comes before t_bus_rst_off.

Column 127 and tick 4095 end a slot whatever the registers hold, so no setting of n_columns or t_slot can hold the scan for ever (checked in a scratch Icarus run with n_columns = 200 and t_slot = 4000, which reads 128 columns a row and moves on).

The row counter runs on through blank_rows empty row periods after row n_rows - 1. A blank row period has the same length and the same CTIA and sample phases as a read, but it selects no row for reading and scans no column. The reset pointer counts through the blank rows (it is row + exposure modulo n_rows + blank_rows, and does nothing when it lands on a blank row), so every row is still exposed for the same time. frame_start is high for the first clock of row 0's row period, T_ROW_ON clocks before row 0 is selected.

## Registers

| Address | Name | Reset | Meaning |
|---|---|---|---|
| 0 | t_global | 160 | length of the global reset, clocks |
| 1 | n_rows | 128 | rows read in a frame, 1 to 128 |
| 2 | exposure | 8 | exposure in row periods (the reset pointer's lead). 0, or a whole frame or more, exposes each row from one read to the next |
| 3 | t_period | 325 | row period with one column, clocks |
| 4 | t_row_off | 70 | previous row and the reset pointer's row deselected |
| 5 | t_rst_off | 60 | CTIA reset opened |
| 6 | t_shs_bot_off | 61 | C_S bottom plate opened |
| 7 | t_shs_off | 62 | C_S top plate opened |
| 8 | t_shr_bot_off | 96 | C_R bottom plate opened |
| 9 | t_shr_off | 97 | C_R top plate opened, reset level held |
| 10 | t_row_on | 100 | read row selected (the row edge) |
| 11 | t_shs_bot_on | 101 | C_S bottom plate closed |
| 12 | t_shs_on | 102 | C_S top plate closed |
| 13 | t_shs_bot_end | 175 | C_S bottom plate opened |
| 14 | t_shs_end | 176 | C_S top plate opened, signal held |
| 15 | t_rst_on | 178 | CTIA reset closed |
| 16 | t_bus_rst_off | 195 | bus reset opened and col_addr set, start of the first slot |
| 17 | t_col_on | 196 | col on |
| 18 | t_col_off | 321 | col off |
| 19 | t_bus_rst_on | 322 | bus reset closed |
| 20 | command | 0 | write only. Bit 0 asks for a global reset, taken at the next row boundary |
| 21 | n_columns | 1 | columns scanned in each row, 1 to 128 (0 reads one). The product writes 128 |
| 22 | t_slot | 190 | slot pitch, clocks. Must exceed t_bus_rst_on - t_bus_rst_off so that the bus reset closes between slots |
| 23 | blank_rows | 0 | empty row periods after each frame, 0 to 127 |

Registers 0 to 19 are 12 bits wide, n_columns 8 bits and blank_rows 7 bits. Times are clocks from the start of the row period (tick 0), 20 ns each at 50 MHz.

| Output | Meaning |
|---|---|
| col_addr[6:0] | column of the present slot, set one clock before col rises and held until the next slot's bus reset opens |
| col_valid | high in the last clock of each col. A converter samples out on the clock edge that ends it, which is where the benches read out |
| frame_start | high for the first clock of row 0's row period |

With the product settings (n_columns 128, t_slot 190) a row period is 325 + 127 x 190 = 24,455 clocks (489.1 us), and a frame of 128 rows is 62.6 ms plus blank_rows row periods. The exposure is exposure x 489.1 us plus 0.6 us (t_row_on - t_row_off).

## Figures

| Figure | Value | Command | From |
|---|---|---|---|
| sequencer_reset.unknown_outputs | 0 | `signoff sim signoff/hawser_column.toml sequencer_reset --corner tt` | RTL in Icarus |
| Icarus frame test | 4 passed | `make test` (`tests/test_sequencer_frame.py`) | RTL in Icarus |
| `make test` | 88 passed | `make test` | unit tests and the Icarus tests |
| sequencer_bench.failures, sequence checks | 0 in 7 cases | `python3 -m hawser.sequencer_bench` with the ideal stand-in model copied to `model/` | RTL in Verilator, stand-in model |
| sequencer_bench.failures, planted fault | 11, all of them row 0's exposure, in four of the seven cases | the same on a copy with `tests/faults/reset_pointer_wraps_late.patch` applied | RTL in Verilator, stand-in model |
| sequencer_bench.failures with the model | not run, the model is not there | `signoff sim signoff/hawser_column.toml sequencer_bench --corner tt` | |
| read at tt after the change | fs_step_v 0.69102 V, dark_mv -5.9469 mV, history_mv -0.0027 mV, dark_70c_mv -5.0189 mV, column_settle_mv 0.009 mV, power_uw 120.96 uW | `signoff sim signoff/hawser_column.toml read --corner tt` | schematic, with ctia_ota, ctia_feedback and cds_sh from their extracted layout (capacitance only) |
| Bus-reset recovery after a full-scale slot, error on bus_in at 1.0 / 1.25 / 1.5 us | tt 0.022 / 0.0005 / -0.0006 mV; ss_cold 0.207 / 0.026 / 0.002 mV; ss_hot 0.185 / 0.022 / 0.002 mV | scratch deck `build/scratch/bus_reset.sp` (not committed) with `signoff sim build/scratch/bus_reset.toml bus_reset --corner C` | schematic with the extracted core, as the read bench |
| Old against new RTL, registers 0 to 20 only | 0 differing outputs in 1,664,404 clocks (three runs of random timing values, register writes, run toggles and global reset requests) | scratch Icarus lockstep bench in `build/equiv/` (not committed) | RTL in Icarus |
| Synthesised size | 1511 generic cells (1165 before) | `yosys -p "read_slang rtl/readout_sequencer.sv; synth -top readout_sequencer; stat"` | Yosys generic cells, not sky130hd |

The read bench's figures agree with the README's tt figures (0.691 V, 121.0 uW), and the sequencer's outputs are the same clock for clock, so they did not move.

The bus-reset scratch deck reads one full-scale row with n_columns = 2 and t_slot = 325 on the bench's single column, and measures bus_in during the bus reset between the two slots against its value 3.94 us in. It is the basis of t_slot = 190 (63 clocks, 1.26 us, of bus reset), where the error left at ss is 0.03 mV. A slot of 177 clocks (1.0 us of bus reset) leaves 0.2 mV on bus_in, of which about half reaches the output.

## Self-checking bench

`tb/sequencer_bench.sv` runs seven cases, each from rst_n low: one column at the reset values; four columns with an exposure of 2; three columns with a 1 us bus reset; two columns with two blank rows and an exposure of 4 (the pointer runs through the blank rows); whole-frame exposure with three blank rows; three columns with a global reset asked for during the middle column of the sixth read; and two columns, one blank row and a compressed row of 310 clocks. It counts every failed check and prints the first twelve of each case.

Checks on every clock: col never with bus_rst, shr, shr_bot, shs or shs_bot, and never with rst open or row_all; row_all only with rst closed; the read row alone on the bitline from the row edge to the end of the signal sample; col_addr steady while col is high; col_valid only with col; every reset and sample switch closed and every row off while rst_n is low. Checks each row period: the edges of the sequence table in order and at least one clock apart; one slot for each column, in order 0 to n_columns - 1, t_slot apart, bus_rst opening exactly one clock before each col and closing after it, the first slot after the signal sample and after rst closes; one col_valid in the last clock of each col; no column in a blank row period; the row period; rows in order, with blank_rows row periods between frames; frame_start exactly t_row_on clocks before row 0 opens and never before another row. Checks each frame: every row's exposure from its second read on within one clock of exposure x row period + t_row_on - t_row_off; the global reset at a row boundary, after the read in which it was asked for, and at least t_global long; rows let go after run falls. Checks each read: the model's vout half a clock before col falls, against 0.35 V + q_fc/100 fF within 20 mV, with one model a column and col decoded from col_addr.

The tolerance of 20 mV covers the typical channel, which reads 0.691 V for 70 fC and sits 4 to 6 mV under 0.35 V dark, about 15 mV off the ideal line at full scale. The bench's charges are all 5 fC (50 mV) apart, so a column read with another's charge, a factor of 2 or a flipped sign fails by far more than that.

Apart from the planted fault, slips tried on scratch copies of the RTL (not committed) were all caught: column order reversed (300 failures), slot restarted a clock late (2278), one column too many (325), bus reset opened on the col clock (188), col_valid a clock late (412), blank rows ignored (28), a row selected in a blank row period (31), frame_start a clock late (26), and a stand-in model with twice the gain (a failure on every read).

## Planted fault

`tests/faults/reset_pointer_wraps_late.patch` turns the pointer's `>=` into `>`, so the pointer lands on a row that does not exist where it should wrap to row 0, and row 0 is exposed from one read to the next. The bench counts 11 failures, in four cases. The two cases at whole-frame exposure do not use the pointer, and in the case with an exposure of 4 in five row periods both exposures are the same, so these three cannot see it.

## Attempts

1. sequencer_bench, sequence checks, first run with the stand-in: 0 failures. Two faults of the bench itself were found in review before that run. It checked the read count at a global reset before closing the row period in progress, which would have reported the global reset one read early. It also watched the outputs on the falling clock edge, where the bench's own writes land, so it now watches 5 ns after the rising edge.
2. The fault copy: 11 failures (above).
3. sequencer_bench with the model: not run.

No design failure of the sequencer was met: the scan, pacing and strobes passed the frame test, the reset test and the bench on their first runs.

## For the lead

- When the model is merged, `signoff sim signoff/hawser_column.toml sequencer_bench --corner tt` should print failures = 0, and the fault should then fail it. The test inputs `tests/cases/sequencer_bench_*.log` came from the stand-in and are only parser inputs.
- `signoff/pending` still lists `hawser_column:spec:sequencer_bench` and `fault_logic`. Both can come out once the bench passes with the model. They were left as they are, since that file is not part of this brief.
- The settle bench's hold_droop_mv holds the sample for 133 us, one row of 1.04 us slots. A product row at the new defaults reads its last column 127 x 190 clocks = 482.6 us after the sample, so the droop over a real row is about 3.6 times the figure in the README (-3.3 mV at ff_hot) if it is linear. A shorter t_slot can't help much, since col alone takes 2.5 us.
- The README's "A row read takes 325 clocks" holds for one column. The product row is 24,455 clocks.
