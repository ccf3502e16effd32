* CTIA feedback: Cf and the reset switch
.subckt ctia_feedback inn out rst rst_b avss

* Cf, 100 fF at tt (86 fF low, 115 fF high corner), bottom plate on out
xcf inn out sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* reset gate, NMOS for the low rail and PMOS for the high one
* The PMOS n-well sits on out, not AVDD: no junction then ties AVDD to the
* summing node, and inn's diffusion stays reverse biased while out is above
* it, which it is through every transfer. l=0.5 because a 0.15 um pfet leaks
* about 27 nA/um at ff 70 C, which would be 25% of full scale per read.
xrstn inn rst out avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstp inn rst_b out out sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ctia_feedback
