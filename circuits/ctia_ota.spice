* CTIA amplifier: PMOS-input folded cascode, single-ended
.subckt ctia_ota inp inn out vbn vbnc vbp vbpc avdd avss

* tail, 27 uA from the 1 uA, 2 um reference diode in bias_mirror
* 32 fingers, not 27: the kit's model gives a finger of a multi-finger
* device 15% less current than the single-finger diode, at every corner
xtail tail vbp avdd avdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86

* input pair, 13.7 uA each near weak inversion (gm 180 uS at ss 70 C)
* LVT keeps the tail 0.55 V below AVDD with the inputs at 0.5 V, and the
* n-well sits on the tail so AVDD ripple never reaches the back gate
xin_p f1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xin_n f2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* sinks, 18 uA each, at the density of the reference in bias_mirror
* 0.12 V across the resistor buys more noise and output resistance than
* the same headroom spent as overdrive
xsink1 f1 vbn s1 avss sky130_fd_pr__nfet_01v8 w=108 l=4 nf=8 ad=15.66 as=19.58 pd=110.3 ps=137.9
xsink2 f2 vbn s2 avss sky130_fd_pr__nfet_01v8 w=108 l=4 nf=8 ad=15.66 as=19.58 pd=110.3 ps=137.9
xrs1 s1 avss avss sky130_fd_pr__res_high_po w=0.35 l=6
xrs2 s2 avss avss sky130_fd_pr__res_high_po w=0.35 l=6

* NMOS cascodes, 4 uA, weak inversion for a low saturation voltage
* short and with the folding node on the inner strips, for a high pole there
xcasn1 x vbnc f1 avss sky130_fd_pr__nfet_01v8 w=60 l=1.5 nf=4 ad=13.05 as=8.7 pd=91.74 ps=61.16
xcasn2 out vbnc f2 avss sky130_fd_pr__nfet_01v8 w=60 l=1.5 nf=4 ad=13.05 as=8.7 pd=91.74 ps=61.16

* wide-swing load mirror in strong inversion (gm 45 uS)
* LVT keeps x 0.45 V or more below AVDD, so xcasp1 stays saturated at ff
* 70 C, and 0.9 V or more above AVSS, so xcasn1 does at ss 0 C
xload1 p1 x avdd avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xload2 p2 x avdd avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* PMOS cascodes
xcasp1 x vbpc p1 avdd sky130_fd_pr__pfet_01v8 w=60 l=0.75 nf=4 ad=13.05 as=8.7 pd=91.74 ps=61.16
xcasp2 out vbpc p2 avdd sky130_fd_pr__pfet_01v8 w=60 l=0.75 nf=4 ad=13.05 as=8.7 pd=91.74 ps=61.16
.ends ctia_ota
