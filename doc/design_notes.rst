Design notes
============

Each entry is a failure met while designing the channel, with its cause and the fix that went in. Every figure here comes from ngspice on the schematics (nothing is drawn yet): either the sign-off bench that the entry names, run with ``signoff sim`` at the corner given, or a run of the block alone in its own testbench where the entry gives no bench.

Sequencer vectors reversed in co-simulation
-------------------------------------------

On the first co-simulation the sequencer never ran: every row and col rose at 60 ns and nothing else moved. Icarus maps each Verilog vector onto the XSPICE port list from the most significant bit, and the bench listed the inputs as ``[clk rst_n start]``, so start drove the clock and the outputs came out in reverse order. Both vectors in the sequencer drive are now listed from the most significant bit (``[start rst_n clk]`` in, ``[row_rest ... shr rst]`` out).

Phase driver leakage at ff_hot
------------------------------

With 0.15 um PMOS devices the phase drivers drew 245 nA of static current at ff, 1.9 V, 70 C, a quarter of their 1 uA budget. The 0.15 um pfet_01v8 leaks about 27 nA/um there, against 0.6 nA/um at 0.18 um. Every PMOS in the phase drivers is now 0.18 um long, which brings the static current to 4.5 nA.

Complement skew of the phase drivers at ss_cold
-----------------------------------------------

With each complement taken from the first inverter of its phase, bus_rst and bus_rst_b were 231 ps apart at ss_cold, against about 0.3 ns allowed, and doubling the output stage only reached 174 ps. The skew was the whole delay of the loaded second stage. Each complement is now its own inverter driven from the input, in parallel with a small first stage, which gives 46 ps at tt and 103 ps at ss_cold for bus_rst.

Mirror ratios set by width
--------------------------

The readout amplifier's current sources were first written as wider copies of the 1 uA reference (w=10 against the w=2 diode) and gave 3 uA where 5 uA was meant. The narrow-width effect of the kit's PMOS moves the threshold with width. Every current source is now a repeated w=2, l=2 unit, the same device as the reference.

Standard PMOS input pair out of headroom
----------------------------------------

With pfet_01v8 in the readout amplifier's input pair, a threshold near 1 V at ss_cold left 0.13 V across the tail at 1.7 V and a 0.5 V input. The pair is now pfet_01v8_lvt with its bodies on AVDD, which leaves 0.46 V.

Standard-Vt transmission gates too resistive
--------------------------------------------

Near 0.9 V at ss_cold both devices of a standard-Vt gate are weak, about 120 kOhm for each um of width, so meeting 5 kOhm would need some 25 um a side and 127 such gates would load the bus. Every transmission gate now uses LVT devices (2/0.15 NMOS, 5/0.35 PMOS), with a worst case of 3.2 kOhm.

Readout amplifier noise from its mirror
---------------------------------------

The long-channel nfet_01v8 mirror load gave about twice the thermal noise its gm implies, and the bias line vbp_ro carried the bias generator's noise into the tail and output source. The loads are now long LVT devices and vbp_ro is filtered inside the amplifier (300 kOhm into PMOS capacitors, about 300 kHz). The column-state output noise is still 148 uV at tt against a budget of 110 uV. A larger compensation capacitor lowers it but pushes settling past 1 us.

Readout amplifier offset with short LVT loads
---------------------------------------------

LVT loads of 1/8 gave 1.48 mV of input offset sigma, because LVT NMOS matching is about 2.5 times worse than standard. They became 2/16 (0.86 mV). The lower mirror pole cut the phase margin at ff_hot to 57 degrees, so the nulling resistor went from 18 to 24 kOhm (62 degrees).

Readout amplifier overshoot after slewing
-----------------------------------------

With 5 uA in the tail and 10 uA in the output stage, the tail current over Cc exceeded the output's slew rate, the Miller node collapsed during slewing and settling took 1.15 us. The split is now 4 uA and 11 uA with Cc = 1.75 pF.

Switch resistance read through a live amplifier
-----------------------------------------------

The first reading of the bus reset gate's resistance was wrong: with the amplifier switched off for the measurement, its floating Miller node turned the output driver on, and the driver's current swamped the gate's. The bench now takes the difference between a closed and an open copy of the amplifier, with inp at AVDD.

CTIA tail current low with many fingers
---------------------------------------

The CTIA tail, drawn as fingers of the 2 um reference diode, gave 15% less current than its finger count implies. The kit's model gives a finger of a multi-finger pfet about 15% less current than the single-finger diode it mirrors, at every corner. The tail has 33 fingers for 28 uA.

CTIA gain below 70 dB at the ends of the swing
----------------------------------------------

The sinks sat too close to the edge of saturation and the input pair's output resistance is low, so the gain fell under 70 dB with the output at 0.5 or 1.3 V. The sinks are now degenerated by 0.12 V of poly resistor, the cascodes are longer, and the folding node is set near 0.3 V by a replica over a resistor. The margin is still thin (70.4 dB at ff_hot with the output at 0.5 V).

Phase lost in a degenerated LVT load mirror
-------------------------------------------

With a degenerated LVT load mirror the diode-side node sat high at ff_hot and pushed the diode-side PMOS cascode into triode, which cost phase margin. The load is now an LVT mirror in strong inversion without degeneration.

CTIA operating point pulled off by access-switch leakage
--------------------------------------------------------

With a 10 GOhm resistor across Cf to set the operating point of the AC benches, the CTIA output came out at 1.17 V: the 127 unselected access switches leak about 67 pA at 27 C from the bitline into their discharged photodiodes. The AC and noise benches use a noiseless 1 GH inductor across Cf instead, which drops nothing at DC and is 1e9 times the impedance of Cf at 1 MHz.

CTIA supply rejection at 36 dB
------------------------------

The first CTIA rejected AVDD by only 36 dB at 1 MHz, for two reasons. The load-mirror node follows AVDD, so capacitance from out to AVDD and from that node to AVSS is not cancelled by the mirror. The cascodes were made narrower, with both high-impedance nodes on the inner drain strips. Also, the tail device's overlap pulled vbp off AVDD, and the tail current ripple moved the tail node, which reaches inn through the input device's gate capacitance. The tail now has a PMOS cascode on vbpc and vbp carries 4 pF to AVDD. The worst corner is 41.0 dB (ff_hot) against 40 dB.

CTIA noise factor of 4
----------------------

The tail reference's noise reached inn by the same tail-node path, which made the noise factor about 4. vbp now passes a 500 kOhm, 4 pF low-pass, and the noise factor is 1.8 to 2.0.

Bus reset too short for the shared amplifier
--------------------------------------------

With the bus reset closed for 200 ns before each column, the readout amplifier could not return from a full-scale output (1.05 V) to VREF: its slew rate in unity feedback is about 2.3 V/us (4 uA into 1.75 pF of compensation), and the bus node is left wherever it stops. Any error left on bus_in at the column edge moves the output by C_bus/C_S, about half of it. The sequencer now closes the bus reset one clock after col falls and keeps it closed until one clock before the next col, so the amplifier has the whole row time to settle.

Pixels left off VREF by the first global reset
----------------------------------------------

ngspice solves the operating point before the logic runs, so every switch is open there and the CTIA sits at its high rail. The NMOS reset switch conducts poorly with both its terminals above 1 V, and the CTIA needed about 2 us to come back to VREF, so the global reset left the pixels about 40 mV high. The first dark read then came out 70 to 80 mV low, and the offset sigma over mismatch came out at 59 to 74 mV. Two changes went in. The sequencer's reset (rst_n low) now holds the CTIA, the sample switches and the bus in reset, which is also what the channel needs while the supply comes up. The benches start the bitline 50 mV above VREF, so the CTIA leaves the operating point at its low rail, from where the reset switch recovers it within the first microsecond.

One Icarus image per ngspice process
------------------------------------

A deck that ran the sequencer twice (alterparam and a second tran) got no sequencer the second time: ivlng reports that a VVP simulation can run only once in a process, and the second run saw zero ports. A deck that defined two d_cosim models failed the same way. Every multi-read bench therefore reads all its levels in one frame, with one row line for each read row (rows 0 to 10), and the settling bench's register writes come from a wrapper of its own in a separate file.

Slow tail in the CTIA settling from its bias lines
--------------------------------------------------

With the pixels reset properly, the stored signal of a full-scale read crept by 2 mV between 1 and 2 us after the row edge, and the settling time came out at 1.5 to 2.1 us. Holding the bias lines with ideal sources in a private run removed the tail, and holding vbn alone did as well. While the output slews, the tail current (28 uA) exceeds one sink (18 uA), the fold nodes swing, and their overlap with the sinks kicks vbn. vbn had 7 pF of sink gate behind about 200 kOhm (the 100 kOhm filter and the degenerated reference), and the tail reference took its gate from vbn, so the kick also reached vbp through its 2 us filter. The tail reference now takes its gate from ibias, and the sinks and reference are half as wide and half as long (same W/L, a quarter of the gate). Settling is now 1.04 to 1.17 us over the four corners.

Offset from the pixel's own row edge
------------------------------------

The offset row came out at 2.6 mV sigma against 2 mV. The offset bench now splits the dark output: the stored difference before the column closes carries 2.2 mV of it, and all of that comes from the selected pixel, which sits 5.3 mV (sigma 1.3 mV) below the bitline when its row is selected again. The pixel equals the bitline to within 2 uV while the row is selected in reset, so the step is taken when the row opens, and the CTIA passes it on at CD/Cf (1.8). A global reset three times longer changed nothing. The readout amplifier adds 1.0 mV sigma at its input, which the charge flip doubles. Not fixed yet, and listed as pending.

Register writes split at commas
-------------------------------

The first deck that gave the sequencer its register writes as ``+write0=1,3,0`` failed at once: ngspice splits d_cosim's ``sim_args`` at commas as well as at spaces, so Icarus saw ``+write0=1`` and a stray argument. The writes are now ``+writeN=ADDRESS:VALUE:READS``.

Sequencer wrapper counted a read at time zero
---------------------------------------------

The first read bench with a long column slot in its second frame got the long slot one read early. The wrapper counted reads on ``negedge`` of col, and the step from x to 0 at time zero is a negative edge in Verilog. It now counts only a fall from a known 1.

Photodiode model stops the transient at 0.1 V forward bias
----------------------------------------------------------

The settle bench's 200% pixel stopped the transient (timestep too small) as soon as its photodiode reached -0.1 V, and a bare diode with an ideal current source does the same. The kit's n+/p-well junction has php = 0.2 V on its sidewall, and with the default fc of 0.5 its capacitance changes form at 0.1 V forward. The bench photocurrent now rolls off from about 80 mV forward, so an over-range pixel saturates there (about 150% of full scale, which still drives the CTIA output to its rail). Above 0 V the photocurrent is unchanged to better than 0.03%.

Idle ripple source set the time step
------------------------------------

The settle bench took 16 minutes at tt although its clock stops for the 133 us hold. The AVDD ripple source of the channel bench was a 25 MHz pulse of zero amplitude, and ngspice still puts a breakpoint on each of its edges. The ripple now starts at 1 s unless a deck sets t_ripple, and the hold runs with a 20 ns maximum step: 2.7 minutes, with the same settling time to 0.4 ns and the same droop.

Bias lines need about 12 us after the supply
--------------------------------------------

The first start-up run read 371 mV off VZ. The bench current source, ideal, had pushed ibias to 5 V while AVDD ramped, because the reference's cascode takes its gate from vbnc, which comes last in the chain (vbp through its 2 us filter, then vbn_ro, vbpc and vbnc, each slewing a 1 to 4 pF capacitor with about 1 uA). A current source whose current falls off under 0.2 V of headroom, like the mirror that would feed the channel, keeps ibias at AVDD, and the chain then settles about 12 us after the ramp ends. A start-up device that shorts the reference's cascode while vbnc is low holds ibias at its working level but saves only 0.5 us, because the later stages slew anyway, so none was added. The logic must be held in reset for 15 us after AVDD is up from a ramp of 10 us or slower (the wake-up time), and the start-up bench releases it then.

Dark level below VZ once the pixel is deselected cleanly
--------------------------------------------------------

With the previous row deselected while the CTIA integrates, the pixel no longer sits 5 mV below the bitline when its row opens again, and the row-on edge alone is left: about -2 mV of CTIA output for a dark pixel, sampled into Vs only. With the readout amplifier's systematic input offset doubled by the flip, the dark output at tt is 7 to 10 mV below VZ. It is the same for every column and cancels in any dark-frame subtraction, but it uses most of the start-up row's 10 mV.

Systematic offset of the readout amplifier
------------------------------------------

The readout amplifier of the third noise and offset attempt (mirror load 5/20 at 0.34 V of overdrive, LVT driver 16/1) had -2.8 mV of systematic input offset at tt and -4.3 mV at ff_hot, which the charge flip doubles on every read: the dark output came to -10.3 mV against VZ at tt with the core extracted, past the start-up row's 10 mV. The mirror node sat 0.26 V above the driver's gate, so the two halves of the pair and of the mirror ran at different drain voltages. A 10/10 mirror (the same area) brings the node to within 0.08 V of the driver's gate: the systematic offset falls to -0.75 mV, the offset sigma of the block bench to 0.41 mV (30 samples, tt), and the bus-reset phase margin at ff_hot rises from 65 to 69 degrees. The mirror's higher gm costs noise: at tt and 70 C the readout part rises from 70.6 to 81.6 e- and the bus-reset part from 75.5 to 82.6 e- (noise bench, schematic readout amplifier, extracted core).

CTIA noise, attempts two and three
----------------------------------

The first attempt, the sequence's own correction (the previous row deselected after the CTIA leaves reset, noise bench in that state), brought the stored part from 106 to 62 e- and the read noise from 286 to 273 e- at tt and 70 C (282 e- at ss). Within the CTIA part the input pair carried 47% of the power, the degenerated sinks 35%, the load mirror 8% and the tail-bias path 5%. More sink degeneration was tried and dropped: the tail reference shares ibias, so a larger reference resistor also moved the tail current and the fold node, and the gain with the output at 0.5 V fell to 60 dB at ss_hot.

Attempt two raised C_R and C_S to 4 pF and put a second pole in the CTIA (1 pF of MIM on an inner node ``core`` and a high-po resistor from ``core`` to out). With the loop near critical damping a step settles to 0.5 mV of 0.7 V in about 4.8 time constants instead of 7.2 for one pole, so the capacitance can grow by half for the same settling. It gave 247.9 e- at tt and 257.5 e- at ss, but settled in 1.575 us at ff_hot: the damping goes as 1/(beta Gm R), and beta (Cf), Gm and R all move together, by 1.7 times from ff_hot to ss_cold, so at ff_hot the loop was overdamped and a 170 ns real root set the settling.

Attempt three raised the cascode branch from 2.5 to 3.9 uA (about 0.5 us of the settling is slew at twice that current into the load), added 1.9 uA to the tail, made the second pole 1.5 pF and 57 kOhm, and moved the NMOS cascodes to l=3 to keep the DC gain above 70 dB with the extra sink current. It gave 247.3 e- at tt, 256.9 e- at ss and 237.1 e- at ff_hot with the readout amplifier of the first landing, settling in 0.91 to 1.35 us. Its costs are a reset-state phase margin of 38 to 40 degrees, 4.5 uA more in the CTIA and 4,700 um2 of MIM. C_R and C_S stop at 4 pF because at 4.5 pF the readout amplifier overshoots after slewing on the over-range reads and the swing falls to 0.73 V at ss_cold. Figures from the noise, settle, ota_loop and psrr benches at every corner on the schematics.

Readout amplifier noise and offset, attempts one to three
---------------------------------------------------------

Offset storage during the bus reset was ruled out first. The storage node keeps the loop's wideband noise when the reset opens, and that sample reaches the output at 1/beta, about 2.5 times the column-state noise power, which would have taken the readout part to about 180 e-. So the offset is bought with area. Attempt one (larger LVT pair, LVT driver, 5.2 pF of Miller capacitance) gave 0.55 to 0.61 mV of input offset sigma and 64 to 79 e-. Attempt two (2000 um2 a side at L=3, a 5/20 mirror, 16 kOhm nulling resistor) gave 0.39 to 0.51 mV, the worst at ff_hot, where the pair was short of drain headroom and the tail current's own spread through the vbp and vbn_ro mirrors (7% sigma) turned into offset. Attempt three fed the tail and output units from a half-width copy of the sink reference on vbn: 0.46 to 0.47 mV, 62 to 80 e-, phase margin 65 degrees or more in both states, and settling to 0.5 mV in at most 2.34 us at ss_hot. That needs a 2.5 us column slot, which the sequencer now has. The bus input capacitance rose from 2.1 to 4.7 pF, and the column-state feedback factor fell from 0.37 to 0.28 with 3 pF sample capacitors. Figures from the readout_offset (30 samples), readout_step, buffer_loop and noise benches on the schematics.

The bus keeps the loop's noise when its reset opens
---------------------------------------------------

The third readout attempt found a part that the noise estimate had left out. When the bus reset opens, bus_in holds the amplifier's wideband noise from the unity-gain loop (83 uV at ss, flat at 27 nV/rtHz to about 5 MHz), and col then hands that charge to the output at C_bus/C_S. With the 2000 um2 pair it was 75.5 e- at tt with 3 pF sample capacitors. The noise bench now has a bus-reset state, and hawser.noise adds its sample as bus_reset_noise_e. With 4 pF sample capacitors it is 61 to 64 e-.

Sample capacitors recharged in a 0.4 us reset phase
---------------------------------------------------

With the CTIA's second pole and 4 pF sample capacitors, the first start-up run read its second-frame full-scale step 12 to 39 mV above the first frame's. At each row's reset the capacitors come back to the CTIA still holding the previous column's flipped charge (up to 0.55 V across C_S after a bright read). The CTIA in reset slews 8 pF at about 1 V/us and then rings (38 degrees of margin in the reset state), so when reset opened at 0.4 us the bitline was still 20 to 130 mV off VREF. The integrating CTIA pulled that back, the previous row's pixel was deselected at the wrong level, and the next read of that row carried it. The reset phase now lasts 1.2 us (every later edge moves by 40 clocks, and a row read takes 325 clocks). The bitline is within 0.5 mV by then, and the start-up step error at ss_hot fell from -39 mV to 0.45 mV (start-up bench, schematics). In a product row of 128 column slots the extra 0.8 us is 0.2% of the row.

Tail current with many fingers in the sign-off runs
---------------------------------------------------

The note on the first landing's 33-finger tail was made without ngspice's HSPICE compatibility mode, in which the kit gives a finger of a multi-finger pfet 15% less current than a lone finger. Signoff runs with that mode set, and there a w=70 nf=35 pfet and 35 separate w=2 fingers give the same 34.0 uA (tt, 1.8 V, gate at 0.65 V). The drawn tail, extracted as 35 separate fingers, therefore simulates as its schematic does. The tail carries 33 uA and each cascode branch 3.9 uA.

Supply rejection through the sample and reset gates
---------------------------------------------------

With the core extracted the supply rejection at ff_hot was 38.6 dB. Moving each group of AVDD connections onto a separate source in a copy of the run showed the CTIA with its bias at 41.5 dB, the sample-and-hold and reset gates at 50.5 dB (3.3 mV/V: C_S's PMOS n-well, the on shs and shs_bot gates and the off rst_b gate) and the row rail at 64.5 dB, adding in phase. The gates that touch the signal while the CTIA integrates (rst_b, shs, shs_b, shs_bot) now take their high level from vrow, the row drivers' filtered rail, and C_S's PMOS n-well sits on vrow too. That gave 41.1 dB at ff_hot on the extracted core of the first cut, and 42.5 dB with the second cut's core.

Drawing the core
----------------

The first LVS of ctia_ota shorted x and out to the fold nodes: tracks placed at fractions of the finger width landed on each other, and every track now sits on a fixed 1.2 um pitch. The first DRC found implant spacing between stacked device islands, so each stack takes one implant box. Magic counts met4 over a capm as plate-to-plate capacitance (4.4 fF on a bare Cf-sized unit), so each top plate is taken off through one small via3 cluster under a met4 island (0.25 fF). Cf with its wiring reads 101.4 fF at tt against 100.2 fF on the schematic, which costs 1.2% of the conversion gain, and 115.9 fF at ss, just over the plan's 115 fF (the block configuration judges Cf at tt and prints the corners as a stretch row). Most of the supply rejection that the extraction costs is the fringe of the amplifier's source and drain strips to their own gates along 10 to 15 um fingers (x to vbnc 3.4 fF is the largest), which any finger layout of these devices has.

Crossings of the ranges
-----------------------

``make crossings`` (run on 2026-12-22 with the core extracted, capacitance only; ``signoff sim signoff/crossings.toml BENCH --corner ...`` for each bench, logs in build/crossings/) ran each block's shortest bench once at the four crossings of the specification's ranges that the sign-off corners leave out. Every block works at all four and every figure meets its limit, so nothing needed mending. The rows from switch_ron, ota_loop, psrr and buffer_loop below are from the crossings configuration's own run in CI on 8f1ae19 (``signoff run signoff/crossings.toml``, after the CTIA's reset bypass and the supply-rejection changes); the read rows are from that ``make crossings`` run, on a commit before both:

===========================  ===========  ==============  ===========  ===========  ===============
Figure (limit)               ss, 1.7 V,   ff, 1.7 V,      ss, 1.7 V,   ff, 1.9 V,   Bench
                             0 C, nom RC  70 C, low RC    0 C, low RC  70 C, hi RC
===========================  ===========  ==============  ===========  ===========  ===============
Worst gate (at most 5 kOhm)  3.21         1.50            3.21         1.17         switch_ron
CTIA margin, transfer        73.8         76.7            77.3         69.3         ota_loop
CTIA margin, lowest reset    74.8         77.1            75.2         80.5         ota_loop
CTIA output point (V)        0.5001       0.5002          0.5001       0.5001       ota_loop
AVDD rejection (40 dB)       51.7         47.8            46.2         47.7         psrr
Whole-read rejection (40)    46.5         43.1            42.2         44.7         psrr
Readout margin (60 deg)      76.8         64.8            67.3         82.2         buffer_loop
Full-scale step (0.58-0.85)  0.690        0.797           0.795        0.606        read
Dark output against VZ (mV)  -5.0         -4.9            -5.4         -5.1         read
Column slot error (0.5 mV)   0.012        0.023           0.006        0.068        read
Power (uW, row at tt only)   113.9        122.2           113.6        140.2        read
===========================  ===========  ==============  ===========  ===========  ===============

The CTIA's lowest reset state is the global reset at slow transistors with nominal passives and the reset with two rows selected at the other three crossings. The ota_pm_crossings row judges the lowest of the transfer and reset states. The thinnest margins are the whole-read rejection at slow transistors with low resistance and capacitance (2.2 dB) and the full-scale step at fast transistors with high capacitance (26 mV above 0.58 V; the MIM capacitance sets the gain). The worst gate, the CTIA margin, the readout margin (the lower of its two states), the CTIA's output point and both supply rejections are rows of signoff/crossings.toml, which CI signs off; the read bench stays outside CI there, as its four runs take about 15 minutes, and its figures are printed by ``make crossings``, which judges nothing.

Readout amplifier offset in the sign-off run
--------------------------------------------

The first whole sign-off run with the core extracted gave the readout_offset row 0.502 mV of input offset sigma against 0.5 mV, where the block bench had given 0.41 mV before the CTIA's bias changes went in. The same 30 seeds land on other devices once the netlist changes (the extracted cds_sh has its own device order), and the same amplifier then reads 0.40 to 0.47 mV, so a 30-sample sigma here carries about 15% of its own spread. Three mirror loads were tried in copies of the project (readout_offset at tt over the row's 30 samples, buffer_loop and readout_step at the four corners, noise at ss_hot and 70 C, all with the core from its schematic):

===================  ==============  ============  ===============  ==============  ===========
Mirror load          Offset sigma    Mean offset   Bus-reset        Error at        Read noise
                     (mV)            (mV)          margin, ff_hot   2.5 us (mV)     at ss (e-)
===================  ==============  ============  ===============  ==============  ===========
LVT 10/10 (before)   0.502 (run)     -0.54         69.5 deg         0.325           258.5
standard 10/10       0.396           -1.9
standard 20/10       0.385           -1.41         66.9 deg         0.379           264.7
standard 15/10       0.390           -1.61         68.3 deg         0.356
LVT 14/14 (chosen)   0.467           -0.90         64.3 deg         0.394           258.6
===================  ==============  ============  ===============  ==============  ===========

The kit's standard nfet matches better than the LVT one, but as a mirror load it raises the readout part from 86.7 to 98.9 e- and the bus-reset part from 64.6 to 71.7 e- at ss, and it moves the systematic offset, which the flip doubles onto every dark read. The LVT mirror at 14/14 keeps W/L and the noise, and takes the mirror's share of the offset down by 1/L. With the extracted core, as the sign-off run simulates it, readout_offset then reads 0.401 mV (signoff sim readout_offset, tt, 30 samples).

Column scan and the bus reset between slots
-------------------------------------------

The column scan repeats the bus-reset and col edges of the first slot every t_slot clocks. A scratch deck that read one full-scale row into two slots on the bench's single column measured how far bus_in still was from its final value as the bus reset recovered: 0.02 mV at tt and 0.21 mV at ss_cold after 1.0 us, 0.03 mV at ss after 1.25 us (schematic with the extracted core). About half of that reaches the next column's output, so the slot pitch is 190 clocks, which leaves 1.26 us of bus reset. A product row of 128 columns is then 24,455 clocks (489 us). A 483 us hold, the time from the sample to the last column, gave -4.1 mV of droop at ff_hot (signoff sim settle --corner ff_hot, core extracted) against -3.3 mV over 133 us, but in CI the longer settle run passed signoff's 30 minutes at ff_hot on a loaded machine, so the settle bench keeps its 133 us hold and the product-row droop is listed in signoff/pending until it has a deck of its own. The sequencer's outputs with the reset values and one column are unchanged clock for clock, which an Icarus lockstep comparison of the two RTL versions over 1.66 million clocks of random register settings showed (scratch bench, not kept).

Samples read on the gate edge
-----------------------------

The first fit of the model read the CTIA output, and the readout deck's stimulus, where the sample gate crossed half the supply. The gate's edge couples into the node through the switch, and the same 0.5 V level read 0.479 V in one run of the readout deck and 0.497 V in the next, because the solver's time points fell differently on the edge. Every sample is now read 5 ns before the bottom-plate switch opens, which is the instant the capacitor's charge is fixed, and the switches' own injection is left to the readout deck, which samples through them and carries it in its zero.

Verilator stopped on a register file with no writes
---------------------------------------------------

The model's read bench first held cfg_we low for the whole run. Verilator 5.046 then stopped with an internal error in its gate optimisation (V3Gate, "Consumer doesn't match lhs of assign") at the sequencer's register write. The bench now writes the row count once after reset, as every other bench does, and the error is gone.

The model's swing against the swing bench
-----------------------------------------

At ss the CTIA block reads 130% of full scale within 0.6 mV of the line through its 25% and 75% reads, and the readout deck's fourth step (1.05 V over the reset level, 1.40 V out) lies on its line at every corner run so far, so the model reads a swing of 0.78 V at ss, while the swing bench finds 0.702 V at ss_hot. The swing bench reads its nine rows in one frame over about 58 us, and at 70 C the photodiode's dark current (0.26 mV/us on Cf) puts roughly 12 mV more on its last rows than on its first two, beyond the 7 mV band of the swing figure. The model carries no dark current, so its swing is that of the circuit alone. This is an estimate from the dark current, not a separate run. Each clip sits at the highest level its deck read on the line unless that read falls more than 1 mV under it, so the model is exact up to 130% of full scale and says nothing beyond it.

CTIA supply rejection after CDS
-------------------------------

Once the psrr bench judged the output after CDS, the rejection at 1 MHz came out at 36.3 dB at ff_hot (42.1 dB to the reset sample, 42.5 dB to the signal sample). The two samples are taken 1.58 us apart, so at 1 MHz their ripple adds almost in phase, about 1.94 times either one. With AVDD split over separate sources in a copy of the bench, about 90% of each sample's ripple came from the CTIA and its bias, and two causes were found there.

The tail reference's 500 kOhm filter resistor lay over the substrate. The kit puts half of a poly resistor's body capacitance at each end, so vbp carried about 20 fF to AVSS against its 4 pF to AVDD and followed AVDD 0.24% short at 1 MHz, which the tail's gm turned into ripple current. The resistor now lies on an n-well on AVDD (its body terminal on avdd). That alone gave 38.9 dB at ff_hot. Decoupling harder was tried next: twice the vbp capacitor gave 39.5 dB and four times the vbpc capacitor 39.7 dB, and even ideal vbp and vbpc lines gave only 40.2 and 40.1 dB, so the bias alone can't reach the 43 dB we wanted.

The rest comes from the output branch. AVDD puts current into core through xcasp2's drain junction and overlap, and draws current from x, which follows AVDD, through xcasn1's drain junction and the fringe to vbnc. The mirror hands the current at x on to core as well, and at the loop's crossover near 1 MHz the loop leaves it almost unrejected. In the extracted netlist, dropping the fringe at x alone gained 2.0 dB and the fringe at core 1.1 dB. Rather than redraw the cascodes, we cancel this current at xcasp2's source. p2 follows AVDD (0.98 of it at 1 MHz), so a capacitor from p2 to AVSS draws ripple current out of p2, and xcasp2 delivers that much less to core. The capacitor is a 3.9 um square MIM (33 fF) to the right of the PMOS ring, with its AVSS plate on the p-tap ring above.

How well the MIM capacitor tracks the junctions and fringe sets the null. The MIM is low at ff_hot and high at ss, so the best size differs between them: 3.7 um gave 47.9 to 52.8 dB over the corners, 3.9 um 48.5 to 51.2 dB and 4.2 um 47.0 to 48.8 dB. With the transfer copy held with its output 0.4 or 0.7 V above VREF (core near 1.2 V, where xcasp2's junction is larger), the figure stays between 48.6 and 52.1 dB. Over the 30 fixed mismatch seeds that the offset row uses (signoff sim psrr --samples 30 on 0c37831) it spans 50.2 to 53.3 dB at tt and 46.5 to 51.8 dB at ff_hot, and the whole read 42.5 to 45.4 dB at ff_hot. Figures from the psrr bench with the core extracted, the output levels from a copy of it:

=========  ================  ===============  ===============  ================  ================
Corner     After CDS (dB)    Reset sample     Signal sample    Whole read (dB)   After CDS before
                             (dB)             (dB)                               (dB)
=========  ================  ===============  ===============  ================  ================
tt         51.2              55.0             60.0             46.3              37.3
ss_cold    50.8              54.8             58.5             46.8              38.2
ss_hot     50.2              54.3             57.8             46.2              38.2
ff_hot     48.5              52.8             56.6             43.7              36.3
=========  ================  ===============  ===============  ================  ================

The pole that the capacitor adds at p2 lies far above the loop's crossover, so the phase margin (70.0 deg at ss_cold), settling (1.41 us at ss_hot), power (121.0 uW at tt), swing (0.702 V at ss_hot) and DC gain (70.9 dB at ss_hot) are unchanged, and the read noise at ss and 70 C is 259.4 e- against 260.9 e- before. At 100 kHz the rejection after CDS is lower than at 1 MHz (41.0 dB at ff_hot, 44.0 dB at tt). The bench prints that figure and does not judge it.

Readout amplifier's input well on AVDD
--------------------------------------

A 100 mV AVDD droop with a 1 ns edge, 1.17 us before the end of the column slot, moved the full-scale output by +70 mV at tt, and the error stayed until the bus reset. The readout amplifier's LVT input pair (2000 um2 a side) had its n-well on AVDD. Its gate-to-body capacitance, about 2.6 pF, put the droop's charge straight into bus_in, which is a virtual ground in the column state, so no loop gain takes it out again. The column copy of the psrr bench gave 8.7 dB at 1 MHz at ss_cold. The pair's n-well now sits on its tail, as the CTIA's does, and the same copy gives 55.5 dB at ss_cold and 51.0 dB at ff_hot.

The well on the tail also removes the pair's body effect, so the tail sits lower. At ss_cold, 1.7 V, the tail node is at 1.02 V and the tail units keep 0.68 V across them, about twice their saturation voltage (operating point of a copy of the buffer_loop bench). The block benches, schematic readout amplifier with the core extracted: phase margin 65.1 deg at ff_hot in the bus-reset state (64.3 before), the 0.75 V step 0.28 mV from final 2.5 us after col at ss_cold (0.39 mV before), input offset sigma 0.41 mV over the 30 samples at tt (0.40 mV before), and the read noise at ss and 70 C 259.4 e-, with the readout part at 88.4 e- and the bus-reset part at 57.3 e- (87.6 and 65.1 e- before).

The well on the tail moves the pair's systematic input offset to -1.8 mV at ff_hot (-0.8 mV at tt; readout_offset bench without mismatch), and the flip doubles it onto every read: the dark output against VZ reads -4.2 to -7.7 mV over the corners in the read bench, worst at ff_hot (-4.0 to -5.9 mV before), and the model's readout zero there moves from 346.1 to 344.1 mV. It is the same in every column, and the first dark read after power-up stays inside the start-up row's 10 mV (-7.9 mV at ff_hot).

The 127 off column switches on each bus had their PMOS gate (col_b) and n-well on AVDD too, and so had the bus reset's PMOS. Their junctions and overlap carried about a fifth of the 25 MHz coupling into the bus. col_b and bus_rst_b now come from phase-driver stages on vrow, and the wells of those PMOS devices sit on vrow (column_switch and readout_amp have a vwell port). An off switch stays off while vrow sags at a global reset, because the bus is then held in reset.

Ripple read at one phase
------------------------

The ripple bench's square had its edges on the clock's, so every sample and the column's end fell at the same spot of the ripple, 1.5 ns after an edge. Its pulse source also sat at its first value, half the ripple under the supply, until the ripple started, so the clean reads ran 50 mV low. The square is now two pulse sources, one for each half, which are zero until they start. The bench reads two-row frames (a dark and a full-scale row) with the ripple's period set to a frame over 325.125, so each of the eight frames under the ripple meets it 5 ns later in its cycle than the one before, and one transient reads eight phases of the ripple against the clock. Each row is exposed for one frame, so the photodiode's dark current is the same in the clean and the rippled reads.

Supply droop in every phase of the read
---------------------------------------

The supply_step bench reads the same two-row frames and drops AVDD by 100 mV (1 ns edge) during four full-scale reads: in the reset phase, during transfer, 70 ns before the signal sample and in the middle of the column slot. The supply comes back 40 ns before the next read, and the dark read that follows each droop is printed as recovery_mv.

Before the CTIA's supply cancellation went in, a transfer droop moved the output by 1.0 mV at ff_hot. A copy of the transfer state with AVDD on separate sources for the CTIA with its bias and for the row rail, stepped one at a time, showed most of it was charge left on the summing node. After the step the CTIA's tail and fold nodes settle a fraction of a millivolt lower (the tail reference and the vbnc branch follow AVDD only to within a few tenths of a percent at DC), and the input device's gate-to-source and gate-to-drain capacitance hands that charge to Cf, which keeps it: 0.87 mV 0.9 us after the step at ff_hot for the CTIA and its bias, growing with vbp's 2 us filter. The row rail adds 0.21 mV, because vrow follows the droop with its 1.6 us time constant while the selected access gate and the reset switch's gate sit on it. With the supply cancellation and the tail filter resistor on an n-well the worst droop error is 0.76 mV (reset phase, ff_hot), and the readout phase's is 0.39 mV (ff_hot), in the sign-off run on 8f1ae19 with the CTIA's reset bypass.

CTIA phase margin in the reset state
------------------------------------

The ota_loop bench judged the CTIA's transfer state alone and printed the reset state's margin beside it. In reset the feedback factor is close to 1 instead of about 0.12, so the loop crosses over near 2 MHz instead of 0.7 MHz. There the pole of the 57 kOhm second-pole resistor with everything on the output (C_R and C_S, 8 pF, and the bitline through the reset switch) had already taken most of the phase. With the core extracted the reset state had 36.7 to 38.9 deg over the corners with two rows selected (37.4 to 39.0 with one, 38.0 to 39.8 with none), and 48.4 to 59.9 deg in the global reset, where all 128 photodiodes load the output and lower the crossover. In a read the CTIA output rang for about 1 us whenever the sample capacitors came back at the start of a row. The ringing had died by the time rst opened at 1.2 us, so no read was wrong, but the loop was short of the 60 deg that every state needs.

The bench now measures the reset state with none, one, two and all 128 rows selected, each copy with its own VREF source, bias and row rail so that the injections stay apart, and pm_deg is the lowest margin of the transfer and the four reset states.

The fix is an NMOS (1/0.15) across the resistor, driven by rst. With reset closed the output node is a single pole again and the margin goes to 73.9 to 82.5 deg over the corners and states. In transfer the switch is open with no voltage across it, so it adds only its junctions to core and out: the transfer margin moved by less than 0.01 deg, and the read noise at ss and 70 C is 259.4 e- as before. Its injection when rst opens lands on core and out, which the loop drives, and not on the summing node. It is NMOS only because core and out sit near VREF in reset, and a PMOS would put an n-well on them. The device is drawn right of the NMOS cascodes, under the resistor, with core taken up to the core met3 and out on met2 up the right side; ctia_ota passes DRC and LVS, and its DC gain row is unchanged (70.9 dB at ss_hot). A scratch copy of the read bench at tt (extracted core, the bypass gate tied to AVSS for the comparison) shows the effect: at the row after the full-scale read the CTIA output is within 1 mV of its reset level 0.2 us after the capacitors return, where before it overshot to 525 mV and was still 2.7 mV off after 0.7 us. This was the first attempt.

The whole sign-off run on 8f1ae19 (``.ci/run`` in a clean clone, core extracted) holds every row that held before. The read noise at ss and 70 C is 259.4 e- (listed, as before), settling 1.41 us, swing 0.702 V and the supply rejection after CDS 48.5 dB are unchanged to the printed digit, and power is 120.9 uW (121.0 before). The INL rose from 0.137 to 0.162% at ff_hot, the first full-scale step after power-up from 1.84 to 1.88 mV and the worst droop error from 0.73 to 0.76 mV (ff_hot), all within their rows. The offset sigma reads 0.79 mV against 0.98 mV, but the 30 seeds land on other devices once the extracted ctia_ota gains a device, so that change is the spread of a 30-sample sigma more than the circuit.

Figures from ``signoff sim signoff/hawser_column.toml ota_loop`` at every corner with the core extracted, before and after:

=========================  ========  ========  ========  ========
Phase margin (deg)         tt        ss_cold   ss_hot    ff_hot
=========================  ========  ========  ========  ========
Transfer                   72.9      70.2      72.1      76.1
Reset, no row, before      38.0      38.2      39.8      39.0
Reset, one row, before     37.7      37.4      39.0      39.0
Reset, two rows, before    37.5      36.7      38.2      38.9
Global reset, before       55.6      48.4      50.4      59.9
Reset, no row              79.9      82.5      82.4      77.1
Reset, one row             79.2      81.0      80.8      76.7
Reset, two rows            78.5      79.6      79.4      76.4
Global reset               80.3      73.9      74.0      81.9
=========================  ========  ========  ========  ========
