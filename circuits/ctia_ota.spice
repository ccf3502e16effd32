* CTIA amplifier: PMOS-input folded cascode, single-ended
.subckt ctia_ota inp inn out vbn vbnc vbp vbpc avdd avss

* tail, 28 uA from the 1 uA, 2 um reference diode in bias_mirror
* 33 fingers, not 28: the kit's model gives a finger of a multi-finger
* device 15% less current than the single-finger diode, at every corner
xtail tcas vbp avdd avdd sky130_fd_pr__pfet_01v8 w=66 l=2 nf=33 ad=9.86 as=9.86 pd=77.86 ps=77.86

* tail cascode, at the density of the load cascodes so vbpc suits it
* Without it the tail's overlap pulls vbp off AVDD, and the tail current's
* ripple reaches inn through the input device's gate capacitance.
xtailc tail vbpc tcas avdd sky130_fd_pr__pfet_01v8 w=210 l=0.5 nf=14 ad=30.45 as=34.8 pd=214.1 ps=244.6

* input pair, 14 uA each near weak inversion (gm 190 uS at ss 70 C)
* LVT keeps the tail 0.55 V below AVDD with the inputs at 0.5 V, and the
* n-well sits on the tail so AVDD ripple never reaches the back gate
xin_p f1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xin_n f2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* sinks, 18 uA each, at the density of the reference in bias_mirror
* 0.12 V across the resistor buys more noise and output resistance than
* the same headroom spent as overdrive. Kept at l=2: the fold nodes kick vbn
* through the sinks' overlap while the output slews, and with l=4 the gates
* (7 pF) held that kick on vbn for over a microsecond.
xsink1 f1 vbn s1 avss sky130_fd_pr__nfet_01v8 w=54 l=2 nf=4 ad=7.83 as=11.75 pd=58.14 ps=85.77
xsink2 f2 vbn s2 avss sky130_fd_pr__nfet_01v8 w=54 l=2 nf=4 ad=7.83 as=11.75 pd=58.14 ps=85.77
xrs1 s1 avss avss sky130_fd_pr__res_high_po w=0.35 l=6
xrs2 s2 avss avss sky130_fd_pr__res_high_po w=0.35 l=6

* NMOS cascodes, 4 uA in weak inversion
* x and out ride on the shared inner strip: x follows AVDD, so any capacitance
* from x to AVSS, like any from out to AVDD, passes supply ripple to out
xcasn1 x vbnc f1 avss sky130_fd_pr__nfet_01v8 w=30 l=1.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xcasn2 out vbnc f2 avss sky130_fd_pr__nfet_01v8 w=30 l=1.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16

* wide-swing load mirror in strong inversion (gm 40 uS)
* LVT keeps x 0.45 V or more below AVDD, so xcasp1 stays saturated at ff
* 70 C, and 0.95 V or more above AVSS, so xcasn1 does at ss 0 C
xload1 p1 x avdd avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xload2 p2 x avdd avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* PMOS cascodes, no wider than the 1.3 V output needs: their overlap and drain
* junction from out to AVDD set most of the supply rejection at 1 MHz
xcasp1 x vbpc p1 avdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xcasp2 out vbpc p2 avdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
.ends ctia_ota
