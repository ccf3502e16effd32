* CTIA amplifier: PMOS-input folded cascode, single-ended, with an RC second pole
.subckt ctia_ota inp inn out vbn vbnc vbp vbpc rst avdd avss

* tail, 33 uA from the 1 uA, 2 um reference diode in bias_mirror
* A finger of this 35-finger device carries about 5% less than the
* single-finger diode it mirrors.
xtail tcas vbp avdd avdd sky130_fd_pr__pfet_01v8 w=70 l=2 nf=35 ad=10.44 as=10.44 pd=82.44 ps=82.44

* tail cascode, at the density of the load cascodes so vbpc suits it
* Without it the tail's overlap pulls vbp off AVDD, and the tail current's
* ripple reaches inn through the input device's gate capacitance.
xtailc tail vbpc tcas avdd sky130_fd_pr__pfet_01v8 w=210 l=0.5 nf=14 ad=30.45 as=34.8 pd=214.1 ps=244.6

* input pair, 16.7 uA each in moderate inversion (gm 224 uS at ss 70 C)
* LVT keeps the tail 0.55 V below AVDD with the inputs at 0.5 V, and the
* n-well sits on the tail so AVDD ripple never reaches the back gate
xin_p f1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xin_n f2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* sinks, 20.5 uA each, at the density of the reference in bias_mirror
* 0.13 V across the resistor buys more noise and output resistance than
* the same headroom spent as overdrive. Kept at l=2: the fold nodes kick vbn
* through the sinks' overlap while the output slews, and with l=4 the gates
* (7 pF) held that kick on vbn for over a microsecond.
xsink1 f1 vbn s1 avss sky130_fd_pr__nfet_01v8 w=61 l=2 nf=4 ad=8.845 as=13.27 pd=62.16 ps=93.24
xsink2 f2 vbn s2 avss sky130_fd_pr__nfet_01v8 w=61 l=2 nf=4 ad=8.845 as=13.27 pd=62.16 ps=93.24
xrs1 s1 avss avss sky130_fd_pr__res_high_po w=0.35 l=5.23
xrs2 s2 avss avss sky130_fd_pr__res_high_po w=0.35 l=5.23

* NMOS cascodes, 3.9 uA in weak inversion
* The branch current sets the slew rate, 2 x 3.9 uA into the 5.7 pF on core
* and out. l=3 keeps the gain above 70 dB with out at 0.5 V at ff 70 C.
* x and core ride on the shared inner strip: x follows AVDD, so any
* capacitance from x to AVSS, like any from core to AVDD, passes supply
* ripple to out.
xcasn1 x vbnc f1 avss sky130_fd_pr__nfet_01v8 w=30 l=3 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xcasn2 core vbnc f2 avss sky130_fd_pr__nfet_01v8 w=30 l=3 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16

* wide-swing load mirror in strong inversion (gm 44 uS)
* LVT keeps x 0.45 V or more below AVDD, so xcasp1 stays saturated at ff
* 70 C, and 0.95 V or more above AVSS, so xcasn1 does at ss 0 C
xload1 p1 x avdd avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xload2 p2 x avdd avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* PMOS cascodes, no wider than the 1.3 V output needs: their overlap and drain
* junction from core to AVDD set most of the supply rejection at 1 MHz
xcasp1 x vbpc p1 avdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xcasp2 core vbpc p2 avdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16

* supply ripple cancellation at xcasp2's source, 33 fF
* AVDD ripple puts current into core through xcasp2's drain junction and
* overlap, and takes it from x through the fringe and junctions there, which
* the mirror hands on to core. p2 follows AVDD, so this capacitor draws about
* as much ripple current out of p2, and xcasp2 passes that much less to core.
* The size puts the null between ff_hot and ss (MIM low and high) with the
* core extracted.
xcp2 p2 avss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9

* second pole, 1.5 pF on core and 57 kOhm from core to out
* The pole puts the transfer loop near critical damping (phase margin near
* 75 deg), which settles in about two thirds of the time a single pole with
* the same noise bandwidth needs. The time saved is spent on C_S and C_R.
* No DC current flows in the resistor. It is 63 kOhm at ss, where the loop
* is less damped, so a full-scale step there overshoots by a few mV.
* C_S and C_R stop at 4 pF: at 4.5 pF the readout amplifier overshoots
* after slewing to a 125% read at ss 0 C, and the swing drops to 0.73 V.
xcore core avss sky130_fd_pr__cap_mim_m3_1 w=19.08 l=38.8
xrcore core out avss sky130_fd_pr__res_high_po w=0.35 l=56

* second pole shorted in reset
* With reset closed the feedback factor is near 1 and the loop crosses over
* near 2 MHz, where the resistor's pole with C_R, C_S and the bitline had
* left 37 deg of margin. Shorted, the output node is one pole again. NMOS
* only: core and out sit near VREF in reset, and a PMOS would put an n-well
* on them. Open in transfer with no voltage across it, so it leaks nothing.
xbypass core rst out avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ctia_ota
