* Bias for the CTIA and the readout amplifier, from 2 uA into ibias
.subckt bias_mirror ibias vbn vbnc vbp vbpc vbn_ro vbp_ro avdd avss

* reference: one finger of the CTIA sink at its density and resistor drop
xref nr ibias sr avss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrefc ibias vbnc nr avss sky130_fd_pr__nfet_01v8 w=14 l=3 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xrref sr avss avss sky130_fd_pr__res_high_po w=0.35 l=61.7

* vbn through a 100 kOhm, 1 pF low-pass, so the sinks see less of the
* reference's noise
xrvbn ibias vbn avss sky130_fd_pr__res_high_po w=0.35 l=100
xcvbn vbn avss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* CTIA tail reference, 1 uA, with no cascode so the chain starts by itself
* The tail turns any noise or error of vbp against AVDD into tail current,
* which reaches inn through the input device's gate capacitance, so vbp is
* the diode's voltage through a 500 kOhm, 4 pF low-pass (80 kHz) to AVDD.
* Its gate is on ibias, not vbn: the slewing fold nodes kick vbn through the
* sinks' overlap, and through this filter that kick took microseconds to leave.
xta vbp_diode ibias sa avss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=7.58 ps=7.58
xrta sa avss avss sky130_fd_pr__res_high_po w=0.35 l=124.4
xdvbp vbp_diode vbp_diode avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The filter resistor lies on an n-well on AVDD. Over the substrate, the half
* of its body capacitance on vbp kept vbp 0.24% short of AVDD ripple at 1 MHz,
* and the tail turned that into ripple current (2.6 dB of rejection at ff_hot).
xrvbp vbp_diode vbp avdd sky130_fd_pr__res_high_po w=0.35 l=500
xcvbp vbp avdd sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6

* readout NMOS reference, 1 uA; it also feeds the two NMOS outputs below
xpro vbn_ro vbp avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdvbn_ro vbn_ro vbn_ro avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcvbn_ro vbn_ro avss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* readout PMOS reference, 1 uA, into one of the amplifier's current units
* Its sink is a half-width copy of the reference on vbn, with twice the
* resistor. Taken through the vbp and vbn_ro mirrors, the current was off
* by 7% sigma, and the readout amplifier turns tail current into offset
* when its pair is short of drain headroom at ff, 70 C.
xnro nc_ro vbn sro avss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrnro sro avss avss sky130_fd_pr__res_high_po w=0.35 l=123.4
xnroc vbp_ro vbnc nc_ro avss sky130_fd_pr__nfet_01v8 w=7 l=1.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xdvbp_ro vbp_ro vbp_ro avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcvbp_ro vbp_ro avdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* PMOS cascode bias, 1 uA: a cascode replica under 0.26 V of resistor, the
* drop the load mirror needs. The sink has no cascode, for start-up.
xnpc vbpc vbn_ro avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpc avdd zp avss sky130_fd_pr__res_high_po w=0.35 l=266
xdvbpc vbpc vbpc zp avdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcvbpc vbpc avdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* NMOS cascode bias, 1 uA: a cascode replica over 0.29 V of resistor, the
* folding node voltage at which the sinks keep their output resistance
xpnc pc vbp avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpncc vbnc vbpc pc avdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xdvbnc vbnc vbnc zn avss sky130_fd_pr__nfet_01v8 w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58
xrnc zn avss avss sky130_fd_pr__res_high_po w=0.35 l=292
xcvbnc vbnc avss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends bias_mirror
