* cds_sh: reset and signal sample-and-hold of one column

.subckt cds_sh in vref shr shs shs_b shr_bot shs_bot cr_a cr_b cs_t cs_b vwell avss

* C_R, 4 x 1.0 pF
xcr1 cr_a cr_b sky130_fd_pr__cap_mim_m3_1 w=19.08 l=25.85
xcr2 cr_a cr_b sky130_fd_pr__cap_mim_m3_1 w=19.08 l=25.85
xcr3 cr_a cr_b sky130_fd_pr__cap_mim_m3_1 w=19.08 l=25.85
xcr4 cr_a cr_b sky130_fd_pr__cap_mim_m3_1 w=19.08 l=25.85

* C_S, 4 x 1.0 pF
xcs1 cs_t cs_b sky130_fd_pr__cap_mim_m3_1 w=19.08 l=25.85
xcs2 cs_t cs_b sky130_fd_pr__cap_mim_m3_1 w=19.08 l=25.85
xcs3 cs_t cs_b sky130_fd_pr__cap_mim_m3_1 w=19.08 l=25.85
xcs4 cs_t cs_b sky130_fd_pr__cap_mim_m3_1 w=19.08 l=25.85

* C_R top plate, NMOS only: it passes the reset level, about VREF. A PMOS
* here, with its gate and n-well at AVDD, leaks the reset sample away
* whenever an over-range pixel drives the CTIA output near AVDD.
xnr in shr cr_a avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* C_S top plate, LVT transmission gate. With standard devices the gate needs
* about 25 um per side to stay under 5 kOhm near mid-rail at ss, 1.7 V, 0 C.
xns in shs cs_t avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps in shs_b cs_t vwell sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

* bottom plates to vref
xbr cr_b shr_bot vref avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbs cs_b shs_bot vref avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cds_sh
