* CTIA feedback: Cf and the reset switch
.subckt ctia_feedback inn out rst avss

* Cf, 100 fF at tt (86 fF low, 115 fF high corner), bottom plate on out
xcf inn out sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* reset switch, minimum size: 8 kOhm at ss 1.7 V puts a 30 MHz pole with the
* 0.66 pF bitline well above the 4 to 5 MHz reset-state crossover, and it
* injects about 0.2 fC onto inn when it opens, which CDS removes
xrst inn rst out avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ctia_feedback
