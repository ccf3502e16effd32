Design notes
============

Each entry is a failure met while designing the channel, with its cause and the fix that went in.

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
