* Bias for the CTIA and the readout amplifier, from 2 uA into ibias
.subckt bias_mirror ibias vbn vbnc vbp vbpc vbn_ro vbp_ro avdd avss

* reference: one finger of the CTIA sink at the same density, same drop
xref nr ibias sr avss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrefc ibias vbnc nr avss sky130_fd_pr__nfet_01v8 w=28 l=1.5 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xrref sr avss avss sky130_fd_pr__res_high_po w=0.35 l=61.7

* vbn through a 100 kOhm, 1 pF low-pass: the sinks see less of the
* reference's noise
xrvbn ibias vbn avss sky130_fd_pr__res_high_po w=0.35 l=100
xcvbn vbn avss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* tail reference, 1 uA. No cascode, so the chain starts by itself.
xta vbp vbn sa avss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrta sa avss avss sky130_fd_pr__res_high_po w=0.35 l=124.4
xdvbp vbp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcvbp vbp avdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* readout NMOS reference, 1 uA; it also feeds the two NMOS outputs below
xpro vbn_ro vbp avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdvbn_ro vbn_ro vbn_ro avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcvbn_ro vbn_ro avss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* readout PMOS reference, 1 uA
xnro nc_ro vbn_ro avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnroc vbp_ro vbnc nc_ro avss sky130_fd_pr__nfet_01v8 w=14 l=1.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xdvbp_ro vbp_ro vbp_ro avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcvbp_ro vbp_ro avdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* PMOS cascode bias, 1 uA: a cascode replica under 0.27 V of resistor,
* the drop the load mirror and its resistor need
xnpc vbpc vbn_ro avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpc avdd zp avss sky130_fd_pr__res_high_po w=0.35 l=266
xdvbpc vbpc vbpc zp avdd sky130_fd_pr__pfet_01v8 w=14 l=0.75 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xcvbpc vbpc avdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* NMOS cascode bias, 1 uA: a cascode replica over 0.28 V of resistor,
* the folding node voltage the sinks need
xpnc pc vbp avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpncc vbnc vbpc pc avdd sky130_fd_pr__pfet_01v8 w=14 l=0.75 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xdvbnc vbnc vbnc zn avss sky130_fd_pr__nfet_01v8 w=14 l=1.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xrnc zn avss avss sky130_fd_pr__res_high_po w=0.35 l=312
xcvbnc vbnc avss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends bias_mirror
