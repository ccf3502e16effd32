hawser-column datasheet
=======================

hawser-column is the column readout channel of a 128-row passive-pixel photodiode array on SKY130 (sky130A). Each column has a capacitive transimpedance amplifier (CTIA) that holds its bitline at VREF and turns the charge of the selected pixel into a voltage on a 100 fF MIM feedback capacitor, so 70 fC (full scale) gives 0.7 V. A two-capacitor sample-and-hold stores the CTIA's reset and signal levels, and at readout the column's capacitors are flipped around a shared two-stage Miller amplifier that drives 2 pF. The difference is formed in the charge domain on a virtual-ground bus, so the other 127 columns on that bus attenuate nothing. A SystemVerilog sequencer drives every phase.

The channel is built for a wearable contact imager whose microcontroller and radio switch on the same supply, and it rejects that supply in every phase of the read. The PMOS biases ride AVDD, no signal capacitor sits on AVDD, and no n-well on AVDD touches a virtual-ground node: both amplifiers' input pairs have their wells on their tails. The row drivers, the gates that touch the signal while the CTIA integrates and the column and bus-reset switches take their high level from a filtered rail (vrow).

Block diagram
-------------

::

   pd[i] --|row i|--+-- bitline (0.4 pF) --> inn  ctia_ota  out --+--> cds_sh --> column_switch ==> bus --> readout_amp --> out (2 pF)
                    |                       VREF --> inp           |    C_R, C_S 4 pF       127 more columns on the bus
                    +------- ctia_feedback (Cf 100 fF, reset) -----+
   bias_mirror (2 uA in) --> CTIA and readout amplifier biases
   row_rail (16 kOhm, 100 pF) --> vrow
   readout_sequencer --> phase_driver --> switch gates, row select

With C_R = C_S the output is

   Vout = VZ + (Vs - Vr),  VZ = 2 VREF - V0

where Vs and Vr are the CTIA's signal and reset levels. With VREF = 0.5 V and V0 = 0.65 V a dark pixel reads VZ = 0.35 V and a full-scale pixel 1.05 V. The readout amplifier's input offset appears twice at the output, once from each flip of the bus, and the dark level sits 4 to 8 mV below VZ (see Characteristics). It is the same for every column and cancels in a dark-frame subtraction.

Blocks
------

=================  =========================================================  ==================
Block              Content                                                    View
=================  =========================================================  ==================
ctia_ota           PMOS-input folded cascode, 33 uA tail, second pole         drawn, extracted
                   (shorted while rst is high)
ctia_feedback      Cf = 100 fF MIM, NMOS and PMOS reset gate                  drawn, extracted
cds_sh             C_R and C_S, 4 x 1 pF MIM each, common centroid            drawn, extracted
column_switch      flip switches onto the bus, PMOS wells on vrow             schematic
readout_amp        two-stage Miller amplifier, input well on its tail         schematic
bias_mirror        cascoded mirror from a 2 uA reference                      schematic
row_rail           16 kOhm and 100 pF filter of the row drivers' supply       schematic
phase_driver       CMOS gate drivers on AVDD and vrow                         schematic
readout_sequencer  frame and phase logic                                      RTL, routed
channel model      one channel in real numbers, for logic benches and sweeps  SystemVerilog
=================  =========================================================  ==================

The drawn core is 24.0 x 162.3 um (ctia_ota), 7.5 x 11.8 um (ctia_feedback) and 24.8 x 281.3 um (cds_sh), 455 um of column height at a 30 um pitch with columns alternating above and below the array.

.. image:: layout.png
   :alt: the drawn core

Ports
-----

The channel's level above the blocks is ``column_channel``.

==========  =========  ===========================================================
Port        Direction  Meaning
==========  =========  ===========================================================
avdd, avss  supply     1.7 to 1.9 V
vref        input      0.5 V, the bitline and bus level
v0          input      0.65 V, the readout reference of C_R
ibias       input      2 uA into the bias mirror, from a source with at least 0.2 V of headroom
bl          inout      the bitline, 128 row switches and their photodiodes
vrow        output     filtered supply of the row drivers
rst ...     input      switch gates from phase_driver (rst, rst_b, shr, shs, shs_b, shr_bot, shs_bot, col, col_b, bus_rst, bus_rst_b)
bus_in      inout      the shared bus's virtual ground
out         output     the readout amplifier's output, 2 pF
==========  =========  ===========================================================

Operating conditions
--------------------

================================  ==================
Supply AVDD                       1.7 to 1.9 V
Temperature                       0 to 70 C
Clock                             50 MHz
Bias current                      2 uA
AVDD ramp from 0                  10 us or slower
Wake-up, AVDD up to rst_n high    15 us
Output load                       2 pF
================================  ==================

The bias lines settle about 12 us after AVDD is up, because the reference's cascode gate comes last in a chain of 1 uA branches with their decoupling capacitors. rst_n must stay low for 15 us after AVDD reaches its level. The 15 us wake-up holds for an AVDD ramp of 10 us or slower. After a much faster ramp, such as 0.1 us, the slow corner's bias lines need longer, and with a 15 us wake-up the first frame's dark reads at ss and 0 C fall outside the 10 mV start-up row (failing). While rst_n is low every reset and sample switch is closed and every row is off.

Sequence
--------

After rst_n rises the sequencer runs one global reset of 160 clocks (every row selected, CTIA in reset) and then reads rows 0 to n_rows - 1 in turn, rolling into the next frame with no reset in between. Each read resets its own row, and a reset pointer selects row k + exposure during the reset phase of read k, so every row is exposed for the same time. A write to the command register asks for another global reset, taken at the next row boundary. Taken low, run stops the reads at the next row boundary. When run rises again the frame restarts at row 0 with no global reset, so rows 0 to exposure - 1 of that frame carry the pause in their exposure. One row read with the default registers (50 MHz, one column slot):

======  ========  ============================================================
Clock   Time      Edge
======  ========  ============================================================
0       0         shr, shr_bot, shs, shs_bot on (rst is on). The reset pointer's row is selected
60      1.20 us   rst off
61, 62  1.22 us   shs_bot, then shs off
70      1.40 us   previous row and the reset pointer's row deselected
96, 97  1.92 us   shr_bot, then shr off. C_R holds Vr
100     2.00 us   row select on (the row edge)
101     2.02 us   shs_bot, then shs on
175     3.50 us   shs_bot, then shs off (176). C_S holds Vs
178     3.56 us   rst on. The CTIA holds the bitline through the column scan
195     3.90 us   bus_rst off
196     3.92 us   col on, the 2.5 us column slot
321     6.42 us   col off
322     6.44 us   bus_rst on
325     6.50 us   next row read
======  ========  ============================================================

Every pair of edges listed apart is at least one clock apart, so no two switches that would short a capacitor are on together. The reset phase lasts 1.2 us because the sample capacitors come back to the CTIA at each row holding the previous column's flipped charge.

Registers
---------

Registers are 12 bits wide and written through cfg_we, cfg_addr and cfg_data on the rising clock edge. Times are in clocks from the start of a row read.

=======  =============  =======  ============================================================
Address  Name           Reset    Meaning
=======  =============  =======  ============================================================
0        t_global       160      length of a global reset
1        n_rows         128      rows in a frame
2        exposure       8        reset pointer distance in rows (0, or n_rows and above: one frame)
3        t_period       325      clocks in a row read
4        t_row_off      70       previous row and reset pointer's row deselected
5        t_rst_off      60       CTIA reset off
6        t_shs_bot_off  61       shs_bot off after the reset phase
7        t_shs_off      62       shs off after the reset phase
8        t_shr_bot_off  96       shr_bot off
9        t_shr_off      97       shr off
10       t_row_on       100      row select on
11       t_shs_bot_on   101      shs_bot on
12       t_shs_on       102      shs on
13       t_shs_bot_end  175      shs_bot off, signal sampled
14       t_shs_end      176      shs off
15       t_rst_on       178      CTIA reset on
16       t_bus_rst_off  195      bus reset off
17       t_col_on       196      column slot start
18       t_col_off      321      column slot end
19       t_bus_rst_on   322      bus reset on
20       command        0        bit 0: request a global reset at the next row boundary (write only)
21       n_columns      1        columns scanned in each row, 1 to 128 (the product writes 128)
22       t_slot         190      slot pitch in clocks, more than t_bus_rst_on - t_bus_rst_off
23       blank_rows     0        empty row periods after each frame, 0 to 127
=======  =============  =======  ============================================================

Registers 16 to 19 set the first column slot, and every further column repeats them t_slot clocks later, so a row period is t_period + (n_columns - 1) t_slot. The slot pitch of 190 clocks leaves the shared amplifier 1.26 us of bus reset between slots, in which a full-scale column's residue on bus_in falls to 0.03 mV at ss. Blank rows pace frames: a blank row period runs the same CTIA phases but selects and scans nothing, and the reset pointer counts through it, so every row keeps the same exposure.

The sequencer's outputs beside the switch phases:

=============  =============================================================
Output         Meaning
=============  =============================================================
row_en         the read row is selected, row_addr is its number
reset_en       the reset pointer's row is selected, reset_addr is its number
row_all        every row selected, during a global reset
col_addr[6:0]  column of the present slot, set one clock before col rises
col_valid      high in the last clock of each col; a converter samples out on the edge that ends it
frame_start    high for the first clock of row 0's row period
busy           a frame or a global reset is running
=============  =============================================================

Characteristics
---------------

Worst value over the corners (tt 1.8 V 27 C, ss_cold 1.7 V 0 C, ss_hot 1.7 V 70 C, ff_hot 1.9 V 70 C) from ``signoff run signoff/hawser_column.toml`` of 2026-12-23 on commit 8f1ae19, run by ``.ci/run`` in a clean clone. Every whole-channel bench simulates ctia_ota, ctia_feedback and cds_sh from their extraction (capacitance only); the other blocks are schematics with junction areas and estimated wiring. Source "extracted" below means a whole-channel bench with that core; "schematic" means a bench of schematic blocks only. The noise and settling plots are drawn by ``doc/plots.py`` (``make plots``) from that run's folders, and the layout picture by ``layout/render.py`` from ``make layout``.

================================================  ==================  ================  ============  ==========
Figure                                            Limit               Worst             Corner        Source
================================================  ==================  ================  ============  ==========
Full-scale minus dark output, typical             0.665 to 0.735 V    0.691 V           tt            extracted
Full-scale minus dark output, every corner        0.58 to 0.85 V      0.604 V           ss_cold       extracted
Settling to 0.5 mV after the row edge             1.5 us              1.41 us           ss_hot        extracted
Linear output swing                               0.7 V               0.702 V           ss_hot        extracted
INL, 5 to 95% of full scale, eleven reads         0.3% FS             0.162% FS         ff_hot        extracted
AVDD rejection at 1 MHz, output after CDS         40 dB               48.5 dB           ff_hot        extracted
AVDD rejection at 1 MHz, whole read               40 dB (own)         43.7 dB           ff_hot        extracted
Error under a 100 mV AVDD droop, four instants    1 mV (own)          0.76 mV           ff_hot        extracted
Read noise at 70 C (.noise and kT/C estimate)     250 e-              259.4 e-          ss            extracted
Output offset, mismatch sigma, 30 samples         2 mV                0.79 mV           tt            extracted
Power, one column and the shared amplifier        130 uW              120.9 uW          tt            extracted
CTIA phase margin, lowest state (transfer)        60 deg              70.2 deg          ss_cold       extracted
Readout amplifier phase margin, 2 pF              60 deg              65.1 deg          ff_hot        schematic
Model against transistors, 50% of full scale      1% FS               0.128% FS         ff_hot        model, extracted
Sequencer self-checking bench, failures           0                   0                               Verilator
Sequencer outputs unknown after reset             0                   0                               Icarus
Sequencer routing and DRC violations              0                   0                               OpenROAD
Sequencer setup slack, slow and fast, 5% derate   0 ns                7.34 ns           slow          OpenROAD
Sequencer hold slack, slow and fast, 5% derate    0 ns                0.126 ns          fast          OpenROAD
Error under 100 mV, 25 MHz AVDD ripple            1 mV (stretch)      3.88 mV           ff_hot        extracted
Settling within 1 us                              1 us (stretch)      1.41 us           ss_hot        extracted
================================================  ==================  ================  ============  ==========

The ripple figure comes from that run's decks given to ngspice directly, because signoff's 30 minutes ran out on them (see Supply rejection). Rows marked "own" are the project's own rows, which the sign-off judges like the specification's. The whole-read rejection adds the rejection of the output after CDS and that of the column state in magnitude, because a steady tone reaches the output in both and each column is read at another phase of it. The read noise misses its limit after three recorded design attempts and is listed as open. At ss and 70 C its parts are the photodiode reset (174 e-), the CTIA (148 e-), the readout amplifier (88 e-), the bus-reset sample (57 e-), the CTIA noise stored on the pixel (54 e-) and the sample kT/C (33 e-).

.. image:: noise_parts.png
   :alt: parts of the read noise

Further figures of the same run:

==============================================================  ===================  ==========
Figure                                                          Value                Corner
==============================================================  ===================  ==========
Dark output against VZ, bright neighbours                       -4.1 to -7.7 mV      all
Change of a dark read after a full-scale one                    3.8 mV               ff_hot
Photodiode dark signal, steady-state read, exposure 8 rows      -0.9 to -5.2 mV      all
Droop of a 200% pixel's samples over 128 column slots (133 us)  -3.3 mV              ff_hot
Droop over a product row (483 us), separate run                 -4.1 mV              ff_hot
Drift of the stored signal under 127 bright neighbours          1.32 mV/us           ff_hot
Full-scale output at the end of the slot against col held 3 us  0.020 mV             ss_hot
First dark read after AVDD ramps from 0 in 10 us, against VZ     -3.8 to -7.9 mV      all
First full-scale step after power-up against steady state       -0.26 to 1.88 mV     all
First-frame offset after the global reset, sigma (mean)         0.80 mV (-6.1 mV)    tt
Readout amplifier input offset, sigma, 30 samples               0.41 mV              tt
Worst transmission gate, 0.3 to 1.4 V                           3.21 kOhm            ss_cold
==============================================================  ===================  ==========

The 483 us droop comes from one ``signoff sim signoff/hawser_column.toml settle --corner ff_hot`` run with the hold lengthened, core extracted, on an earlier commit (before the supply-rejection changes), not from the run above.

.. image:: settling.png
   :alt: settling of the stored signal

Supply rejection
----------------

A disturbance on AVDD reaches the output in three phases of the read. While C_R and then C_S track the CTIA, the supply moves each sample, and the output takes their difference 1.58 us apart, so at 1 MHz the two samples' ripple adds almost in phase. During the column slot it reaches the output through the readout amplifier and the bus, both virtual grounds that keep any charge the supply puts on them. The psrr bench takes each state's AC response from AVDD, and the supply_step bench drops AVDD by 100 mV with a 1 ns edge at four instants of a full-scale read. Figures from the run named above (core extracted):

=========================================  ========  ========  ========  ========
Figure                                     tt        ss_cold   ss_hot    ff_hot
=========================================  ========  ========  ========  ========
Rejection at 1 MHz, reset sample (dB)      55.0      54.9      54.3      52.8
Rejection at 1 MHz, signal sample (dB)     60.1      58.5      57.8      56.6
Rejection at 1 MHz, output after CDS (dB)  51.3      50.8      50.2      48.5
Rejection at 1 MHz, column state (dB)      53.6      55.4      54.9      51.0
Rejection at 1 MHz, whole read (dB)        46.3      46.8      46.2      43.7
Rejection at 100 kHz, after CDS (dB)       44.0      46.7      47.0      41.0
Droop in the reset phase (mV)              0.68      0.61      0.64      0.76
Droop during transfer (mV)                 0.51      0.39      0.36      0.67
Droop 70 ns before the signal sample (mV)  0.10      0.01      0.08      0.08
Droop in the middle of the column (mV)     0.24      0.13      0.19      0.39
Next dark read after a droop (mV)          0.14      0.15      0.07      0.23
25 MHz, 100 mV square, eight phases (mV)   3.12      2.69      3.00      3.88
=========================================  ========  ========  ========  ========

A droop during the read costs less than 1 mV at every instant, and the output recovers by the next read. Below 1 MHz the rejection after CDS is lower than at 1 MHz, and the design notes (supply droop in every phase of the read) say where a droop's error comes from. The 25 MHz square costs 2.7 to 3.9 mV, which misses the 1 mV stretch row. In the run named above the ripple bench did not finish within signoff's 30 minutes at any corner, so its row has no figure there, and its figures come from the same decks given to ngspice directly.

Channel model
-------------

``model/hawser_channel_model.sv`` is one channel in real numbers, with the ports rst, shr, shs, row_en, bus_rst and col from the sequencer, the pixel's charge q_fc (fC) as a real input and vout (V) as a real output. It runs in Verilator and stands in for the transistors wherever a bench needs many reads, such as the sequencer's self-checking bench and the full linearity sweep. The CTIA output follows each phase as a dead time, a ramp at its slew rate and a single-pole tail. C_R and C_S take it when shr and shs fall, and the column read flips their difference onto the readout amplifier, which settles the same way::

   Vs - Vr = ctia_dark + ctia_gain q              (Vs clipped at ctia_max)
   Vout    = readout_zero + readout_gain (Vs - Vr + droop t_hold)
                                                  (clipped at readout_max)

The charge gain is q/Cf less the share that the CTIA's finite loop gain leaves on the bitline, and ctia_dark is the row edge's own charge. C_R and C_S add kT/C of 4 pF at the corner's temperature when a noise seed is given (``+noise_seed=N``); without one the model is noiseless, like ngspice's transient.

The model bench fits these parameters at each corner from two block simulations of the corner's netlist: the CTIA with its bitline, photodiodes, row drivers and sample capacitors reading 25, 75 and 130% of full scale under the sequencer, and the sample-and-hold, column switch and readout amplifier with four stored steps and a 30 us hold. It then reads a dark and a 50% row through the model and through the whole channel on transistors, and prints the difference. Fitted values from the run named under Characteristics (``signoff run signoff/hawser_column.toml`` of 2026-12-23 on commit 8f1ae19). The transistor reads have the core extracted:

======================================  ========  ========  ========  ========
Parameter                               tt        ss_cold   ss_hot    ff_hot
======================================  ========  ========  ========  ========
CTIA output in reset (V)                0.5001    0.5001    0.5001    0.5002
Step at the reset's release (mV)        3.42      2.71      2.70      4.96
CTIA charge gain (mV/fC)                9.851     8.614     8.655     11.404
Row edge's own step, ctia_dark (mV)     -2.87     -1.92     -1.92     -3.11
CTIA clip, ctia_max (V)                 1.398     1.286     1.290     1.534
CTIA dead time (ns)                     98        0         55        0
CTIA slew rate (V/us)                   1.34      1.22      1.09      1.45
CTIA tail time constant (ns)            81        166       126       168
Droop of the stored difference (uV/us)  -0.013    -0.043    -0.023    0.043
Readout zero (V)                        0.3465    0.3472    0.3467    0.3441
Readout gain                            1.0018    1.0010    1.0016    1.0028
Readout clip, readout_max (V)           1.399     1.400     1.400     1.397
Bus-reset output (V)                    0.4990    0.4992    0.4990    0.4980
Readout slew rate (V/us)                0.43      0.47      0.43      0.38
Readout tail time constant (ns)         100       229       246       160
Model, 50% read (V)                     0.6890    0.6470    0.6482    0.7412
Transistors, 50% read (V)               0.6888    0.6469    0.6487    0.7421
Difference (% of full scale)            0.029     0.020     0.077     0.128
Model sweep INL, 5 to 95% (% FS)        0.0000    0.0072    0.0072    0.0168
Model sweep swing (V)                   0.898     0.784     0.788     1.026
======================================  ========  ========  ========  ========

The full sweep reads every charge from 0 to 130% of full scale in 0.1% steps (1301 reads). The model bench runs it with each corner's fit (last two rows above), and ``make linearity`` runs it at typical and keeps its reads in ``build/linearity/``. Its INL over 5 to 95% is at most 0.017% of full scale, against 0.162% worst on transistors, because the model's CTIA gain is one number: the transistors' gain change along the swing is not in the model, and its INL comes from settling and clipping alone. Both clips lie at or just under 130% of full scale at every corner, so the model's swing is 0.78 V at ss. The swing bench finds 0.702 V at ss_hot, most likely because the photodiode's dark signal builds up over the bench's 58 us frame, which the model does not carry (an estimate, see the design notes on the model's swing). The plot below is drawn by ``doc/plots.py`` (``make inl_plot``) from ``make linearity`` and ``signoff sim signoff/hawser_column.toml inl --corner tt`` of 2026-12-22 on commit 916bc24, the transistor reads with the core extracted.

.. image:: inl.png
   :alt: deviation from the 5 to 95% line, model sweep and eleven transistor reads

Frame rate and exposure
-----------------------

With 128 columns a row period is 325 + 127 x 190 = 24,455 clocks (489.1 us at 50 MHz), and a frame of 128 rows takes 62.6 ms (16 frames a second) plus any blank rows. The exposure is exposure x 489.1 us plus 0.6 us. Shorter slots raise the frame rate at the cost of column settling: the readout amplifier needs 2.3 us to settle to 0.5 mV at ss_hot, and the bus 1.26 us to recover between slots.

The photodiode's own dark current adds to every read in proportion to the exposure. The bench model's junction gives about 25.9 pA at 70 C and 0.86 pA at 27 C at 0.5 V of reverse bias, so the dark signal on Cf is about 0.26 mV/us at 70 C and 0.009 mV/us at 27 C. In the read bench, whose rows are exposed for one 19.5 us frame, it moved the steady-state dark read by 3.3 mV (ss_hot) and 4.3 mV (ff_hot) at 70 C. Scaled to product timing (an estimate from these currents, not a simulation of a whole product frame):

===============  ===========  ============  ============
Exposure (rows)  Time         27 C          70 C
===============  ===========  ============  ============
1                0.49 ms      4 mV          127 mV
8 (reset value)  3.9 ms       34 mV         saturates
128 (one frame)  62.6 ms      540 mV        saturates
===============  ===========  ============  ============

At 70 C the exposure must therefore be one or two rows, or the frame shortened with fewer columns or shorter slots. A dark frame taken at the same exposure and temperature removes the mean, but not the dark current's shot noise.

Still open
----------

The read noise row is unmet, the hold droop over a whole product row (483 us) has no bench in CI yet, and the ripple bench runs past signoff's 30 minutes in CI. ``signoff/pending`` lists each open item with its reason.
