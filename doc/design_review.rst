Design review
=============

The plan was worked through by hand before any circuit was drawn: headroom, range, stability and start-up at the worst corner with real loads, the sequence edge by edge, and the CPU time of the longest run. Each case below failed the plan as first written. The plan was changed as shown, and no limit was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 30 18

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A recycling folded cascode weights its mirrored input halves by K squared in noise and by K in signal, so the input pair alone gives a noise factor near 5 gamma. At beta 0.11 and 2.2 pF the two samples leave 355 to 410 uV, and the read noise comes out at 257 to 298 e-.
     - breaks noise
     - Plain PMOS-input folded cascode with loads in strong inversion, noise factor at most 2.3. C_R and C_S raised to 3 pF and Gm to 176 uS at ss_hot.
     - noise bench (ctia_noise_e, noise factor)
   * - The photodiode keeps sqrt(kT Cser) of charge when its access switch opens (Cser = 143 fF): 162 e- at 70 C. CDS samples the reset level before the row is selected and never sees it.
     - breaks noise
     - Counted in the read noise, which closes at 234 e- with the fix above.
     - noise bench (pixel_reset_noise_e)
   * - Near the 1.1 MHz crossover, capacitance from AVDD to the summing node reaches the output as about 0.8 Cx/Cf. The selected access gate driven from AVDD couples about 1.9 fF, giving -36 dB.
     - breaks psrr
     - Row drivers take their high level from row_rail, an RC low-pass from AVDD. The input pair's n-well is tied to its tail.
     - psrr bench, with row rail and driver in it
   * - Leakage of 127 bright neighbours at ff_hot and the selected photodiode's dark current drift the stored signal by 0.2 to 0.6 mV/us, so a settling figure against the value at 5 us fails on drift alone.
     - breaks settle
     - Final value is the line fitted from 3 to 5 us after the row edge. Its slope is printed as drift_mv_per_us.
     - settle bench
   * - After a column readout C_R and C_S hold stale charge. Re-sampling 2 pF at SHR with beta 0.14 leaves 14 to 25 mV unsettled, adding about 1 mV of offset sigma and a kick at the row edge.
     - breaks offset margin
     - Every sample switch is closed during reset, so both capacitors start each row at the reset level. C_R then tracks for 0.74 us after reset.
     - offset bench; history_mv in the read bench
   * - bus_rst and col shared an edge. An overlap of 0.1 ns shorts C_S through the amplifier's feedback and moves VZ by 4 mV.
     - breaks function
     - bus_rst opens one clock before col. Every pair of edges is at least one clock apart.
     - sequencer reset test and read bench (the self-checking sequencer bench is still to come)
   * - The readout amplifier was budgeted at unity feedback. In the column state beta is about 0.41 and the load 2 pF plus the column, so 5% of the step is left after 1 us.
     - breaks read_typical
     - Settling and phase margin are set in the column state. buffer_loop takes the lower margin of the bus-reset and column states.
     - buffer_loop bench; read bench takes the output at the end of the column phase
   * - The CTIA holds the bitline at VREF plus its offset, so a pixel that starts at VREF moves the output by 1.83 Vos on its first read. The readout amplifier's offset is doubled by the flip.
     - breaks offset
     - Every whole-channel bench starts with a global reset (rst on, every row selected). Offset budget redone at 1.6 mV.
     - offset bench
   * - With reset open the summing node has no DC path, so the operating point puts the CTIA at a rail and AC results describe a dead amplifier.
     - breaks AC figures
     - AC and noise benches alone put a noiseless 10 GOhm resistor across Cf.
     - each AC bench prints ctia_out_op
   * - The bus load of 127 further columns as 508 transistors makes each whole-channel read about four times slower.
     - costs CI time
     - One kit transistor per switch type with m = 127 plus the bus wire.
     - CI run time, printed by the CI script
   * - Transmission gates at ss_cold and 1.7 V have both devices weak near 0.9 to 1 V, and 100 kOhm on 3 pF is a 300 ns pole.
     - costs settle margin
     - Gates sized to stay under 5 kOhm over 0.3 to 1.4 V at ss_cold.
     - switch_ron bench at ss_cold
   * - The 13 um photodiode holds 78 fC to 50 mV of reverse bias at ff_hot, so the 120 to 130% swing reads forward-bias it there.
     - minor
     - ff_hot needs only 61 fC for 0.7 V, so the swing row still holds.
     - swing bench at ff_hot
   * - The cascode branch pulls the output up with about half the tail current, so slewing takes about 240 ns.
     - costs settle margin
     - Settling budget redone at 1.38 us.
     - settle bench

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 30 18

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With C_S opened before the row, the CTIA load is only 0.19 pF. Its wideband noise (about 83 uV on the bitline) is stored on the 183 fF photodiode when the row opens, about 95 e- that the next read of that pixel adds and CDS can't remove.
     - breaks noise
     - The row now stays selected through the column phase and opens during the next reset phase, with C_R and C_S on the CTIA output. The stored part is computed and added to the read noise.
     - noise bench (stored_noise_e); sequencer edge table
   * - The bench's row driver drove one access gate, while a real row line holds 128 gates and 1.9 mm of wire (0.5 pF). Charge sharing with a small rail filter capacitor would leave the rail 0.16 V low 1.5 us after the row edge.
     - breaks settle
     - Every selected row line in the benches carries 127 further gates and 1.9 mm of wire. row_rail holds 100 pF, so a row edge dips it by 0.5%.
     - settle and psrr benches
   * - Columns alternate above and below the array, so each readout bus runs about 5.8 mm, not 1.9 mm. The extra 0.8 pF on each bus loads the readout amplifier in bus reset.
     - costs buffer margin
     - The bus load in every bench uses 5.8 mm of wire on each bus.
     - buffer_loop bench

Changes to the plan found in simulation
---------------------------------------

These cases failed the plan when the first cut was simulated on its schematics (the benches named in the last column, at the sign-off corners). Each fix changes the sequence or the bias plan, so each was worked through as above before it went in.

.. list-table::
   :header-rows: 1
   :widths: 40 12 30 18

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A bus reset of 200 ns before the column can't bring the shared amplifier back from a full-scale output: it slews at about 2.3 V/us, and an error left on bus_in reaches the output as C_bus/C_S, about half of it.
     - breaks the function after a bright pixel
     - bus_rst closes one clock after col falls and opens one clock before the next col, so the amplifier has the whole row time to settle. bus_rst and col stay one clock apart.
     - read bench (history_mv); sequencer reset test
   * - While the logic is in reset every switch was open, so at power-up the CTIA sits at a rail, where its NMOS reset switch conducts poorly. From the high rail the CTIA took about 2 us to reach VREF, and a frame started sooner left every pixel off VREF.
     - breaks the first frame
     - The logic's reset holds rst, shr, shr_bot, shs, shs_bot and bus_rst closed. The global reset lasts 1.2 us.
     - read and offset benches (dark_mv, offset_mv)
   * - The slewing fold nodes kick vbn through the sinks' overlap. With 7 pF of sink gate behind about 200 kOhm, and the tail reference fed from vbn through a 2 us filter, the stored signal crept by 2 mV for a microsecond and settling took up to 2.1 us.
     - breaks settle
     - The tail reference takes its gate from ibias, and the sinks have a quarter of the gate area at the same W/L.
     - settle bench

Review of the first landing
---------------------------

The first landing was read as netlists and waveforms and three questions were settled by simulation on copies of its benches. Each case below failed the channel or left it unmeasured. The fixes changed the frame, the reset gate, the sample-and-hold and the benches, so they were worked through as above before they went in.

.. list-table::
   :header-rows: 1
   :widths: 40 12 30 18

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Finding 14. Every frame started with a global reset and at most 511 clocks of exposure, so row 0 was exposed about 1.4 us and row 127 about 530 us.
     - breaks the function
     - Rolling frames: one global reset after rst_n and on request, and each read resets its own row. A reset pointer sets the exposure.
     - Icarus frame test (two frames and more of four rows, exposures of 0 and 2 rows, every exposure equal and as set)
   * - Finding 15. The offset bench read a pixel whose level was set when all 128 rows opened together at the end of the global reset. The bitline dips on that edge and each switch turns off at its own point of the dip.
     - breaks offset as measured
     - offset_mv judges a second read of the row, after its own reset, and first_frame_offset_mv is printed beside it.
     - offset bench
   * - Finding 16. The bench drove rows 11 to 127 from one driver with no row-line load, so a global reset drew about 6 pF from row_rail where the array draws 68 pF.
     - bench too kind
     - The shared driver is 117 drivers in parallel and carries the line load of 117 rows.
     - start-up bench; first_frame_offset_mv
   * - Finding 17. The row opened during the next read's reset, where the reset switch, the wire and the sample switches leave their kT/C on the bitline, and the pixel kept it (106 e- at tt and 70 C).
     - breaks noise
     - The previous row is deselected at 0.60 us, after the CTIA leaves reset, while C_R tracks.
     - noise bench (stored_noise_e); sequencer frame test
   * - Finding 18. The rest of the noise: the CTIA's input pair and degenerated sinks, and the readout amplifier's mirror, nulling resistor and driver.
     - breaks noise
     - Attempts two and three in the design notes.
     - noise row
   * - Finding 19. The NMOS reset switch took about 2 us to bring the CTIA down from its high rail, and every bench hid that with an initial condition on the bitline.
     - breaks start-up
     - The reset gate is an NMOS and a PMOS whose n-well sits on the CTIA output. No bench has an initial condition on any node, and a start-up bench ramps AVDD from 0.
     - start-up bench (startup_dark_mv, startup_step_mv)
   * - Finding 20. At the end of a 1 us column slot the full-scale output was still moving, and no figure showed it.
     - costs accuracy
     - The read bench holds col for 3 us on a second full-scale read and prints column_settle_mv against the end of the column slot (2.5 us since the second landing).
     - read bench (column_settle_mv, a row of the project's own)
   * - Finding 21. Nothing showed what C_R and C_S lose while the other 127 columns of a row are read.
     - unmeasured
     - The settle bench holds a 200% pixel's samples for 133 us with the clock stopped and prints hold_droop_mv.
     - settle bench (hold_droop_mv)
   * - Finding 22. With exposure equal to the frame, the photodiode's own dark current (25.9 pA at 70 C) fills the pixel several times over in a product frame of about 17 ms.
     - breaks the function at 70 C
     - The reset pointer makes the exposure a register (8 rows by default).
     - Icarus frame test; read bench (dark_70c_mv); sequencer bench (equal exposure of every row over several exposure settings)
   * - Finding 23. A global reset raises all 128 row lines at once, which pulls row_rail to about 1.3 V at tt, and a 1.2 us global reset left the pixels short of VREF at ss_cold.
     - breaks the first frame
     - The global reset lasts 160 clocks (3.2 us), and the benches load row_rail with all 128 row lines.
     - start-up bench (dark output and step)
   * - Finding 24. Over-range light drives the CTIA output toward AVDD, where an LVT PMOS on C_R's top plate leaks the reset sample away, so a saturated pixel reads dark.
     - breaks the function
     - C_R's top-plate gate is NMOS only.
     - settle bench (hold_droop_mv with a 200% pixel)
   * - Finding 25. The readout amplifier's offset (0.80 mV at its input) is doubled by the charge flip and is most of the offset sigma.
     - breaks offset as budgeted
     - See the readout amplifier in the design notes.
     - offset row
   * - Finding 26. The readout amplifier's noise at 15 uA and a 1 us slot is near its floor.
     - breaks noise or power
     - See the readout amplifier in the design notes.
     - noise row, readout part; column_settle_mv
   * - Finding 27. With the CTIA out of reset through a whole product row of 128 columns, the bitline leakage of bright neighbours integrates to its rail.
     - breaks the next row at ff_hot
     - rst closes two clocks after the signal sample and stays closed through the column slot.
     - Icarus frame test; read bench (history_mv); sequencer bench (no col while the CTIA is out of reset, up to four columns)

Changes to the plan found in simulation, second landing
-------------------------------------------------------

These cases failed the plan as revised above when the repairs, the noise and offset attempts and the drawn core were simulated together (the benches named in the last column, at the sign-off corners). Each fix changes the sequence, the bias plan or a block's ports, so each was worked through by hand against the rest of the channel before it went in.

.. list-table::
   :header-rows: 1
   :widths: 40 12 30 18

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With 4 pF sample capacitors and the CTIA's second pole, the capacitors come back to the CTIA at each row's reset holding the previous column's flipped charge, and the CTIA in reset slews 8 pF and rings. In 0.4 us of reset the bitline is left 20 to 130 mV off VREF, the previous row's pixel is deselected at that level, and the second-frame step differs from the first by 12 to 39 mV.
     - breaks steady-state reads
     - The reset phase lasts 1.2 us (t_rst_off 60) and every later edge moves by 40 clocks: a row read is 325 clocks with one column slot.
     - start-up bench (startup_step_mv); read bench (dark_70c_mv, history_mv)
   * - The readout amplifier needs 2.3 us in the column state to settle to 0.5 mV once its offset is bought with area (4.7 pF on bus_in, feedback factor 0.28 with 3 pF capacitors).
     - breaks column settling
     - The column slot is 2.5 us (125 clocks).
     - read bench (column_settle_mv); readout_step bench
   * - Offset storage in the bus reset would leave the loop's wideband noise on the storage node, which reaches the output at 1/beta, about 180 e- of readout noise.
     - breaks noise
     - The readout amplifier's offset is bought with area (2000 um2 a side), and its systematic offset is held small by a 10/10 mirror.
     - readout_offset bench; offset row
   * - The bus keeps the loop's noise when the bus reset opens, and col hands it to the output at C_bus/C_S. The plan's noise budget has no such part.
     - breaks noise as budgeted
     - Counted in the read noise as bus_reset_noise_e. It is 57 to 64 e- with 4 pF sample capacitors.
     - noise bench
   * - The bias lines take about 12 us after AVDD to settle, because the reference's cascode gate comes last in the chain of 1 uA branches with their decoupling capacitors.
     - breaks the first frame after power-up
     - The logic is held in reset for 15 us after AVDD is up (the wake-up time), and the start-up bench releases it then.
     - start-up bench
   * - With the core extracted, the supply rejection at ff_hot was 38.6 dB: the sample-and-hold and reset gates coupled 3.3 mV/V of AVDD at 1 MHz into the stored signal, in phase with the CTIA's own.
     - breaks psrr
     - rst_b, shs, shs_b and shs_bot take their high level from vrow (phase_driver has a vrow port), and C_S's PMOS n-well sits on vrow (cds_sh port vwell).
     - psrr bench on the extracted core

Review of the third landing
---------------------------

The third landing (model, sequencer flow, datasheet, drawn core) was read as circuits and benches, and copies of the read bench were run at tt with AVDD stepped at several instants of the read. The channel rejected the supply only while the CTIA transferred. The fixes below change two block ports (column_switch and readout_amp take a well rail), the phase drivers' supplies and three benches, so they were worked through against the rest of the channel before they went in.

.. list-table::
   :header-rows: 1
   :widths: 40 12 30 18

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Finding 28. A 100 mV AVDD droop 1.17 us before the end of the column slot moved the full-scale output by +70 mV, and the error stayed until the bus reset. The readout amplifier's input pair had its n-well on AVDD, and its gate-to-body capacitance put the charge into the virtual-ground bus (8.7 dB at 1 MHz in the column state at ss_cold). The off column switches on AVDD added to it.
     - breaks the function under the product's supply
     - The pair's n-well on its tail. The column switches' and the bus reset's PMOS wells, col_b and bus_rst_b on vrow.
     - supply_step bench (a row of the project's own, 1 mV, every corner); psrr bench (psrr_col_db, psrr_read_db)
   * - Finding 29. The psrr bench judged AVDD to the signal sample alone. The output takes the difference of two samples 1.58 us apart, whose ripple at 1 MHz adds almost in phase: 37.3 dB at tt and 36.3 dB at ff_hot against 40 dB.
     - breaks psrr as specified
     - psrr_db is judged at the output after CDS from the reset-sample and transfer states. The tail filter resistor lies on an n-well on AVDD, and a 33 fF MIM from p2 to AVSS cancels the ripple current that AVDD puts into the CTIA's output node.
     - psrr row at every corner, with the core extracted; psrr_crossings
   * - Finding 30. The ripple bench read the output 1.5 ns after a ripple edge, because the ripple's edges lined up with the clock's, and before the ripple the supply sat 50 mV under the corner's.
     - bench reads one phase of a periodic error
     - The square is two pulse sources, one for each half, so the supply holds the corner's value until it starts. Its period is a two-row frame over 325.125, so eight frames under it read eight phases 5 ns apart in one transient.
     - ripple stretch row
   * - Finding 40. A steady 1 MHz tone also reaches the output during the column slot, at another phase for every column, so the CDS output and the column state add.
     - breaks the product's rejection
     - The psrr bench adds the column state's rejection in magnitude to the CDS output's.
     - psrr_read row (a row of the project's own, 40 dB, every corner); psrr_read_crossings

Stability of the reset state
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 30 18

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - In reset the feedback factor is near 1, and the loop crossed over past the second-pole resistor's pole: 36.7 to 38.9 deg against 60.
     - breaks ota_pm
     - An NMOS shorts the resistor while rst is high.
     - ota_pm, lowest of five states

Start-up from a fast supply ramp
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 30 18

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 0.1 us AVDD ramp, ss, 0 C (8f1ae19, extracted): bias lines up to 0.33 V off at 15 us; first dark read 14.4 mV below VZ.
     - breaks start-up
     - Wake-up stated for 10 us ramps or slower.
     - start-up bench (10 us)
