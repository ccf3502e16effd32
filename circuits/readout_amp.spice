* readout_amp: shared two-stage Miller amplifier and bus reset switch

.subckt readout_amp inp bus_in bus_out bus_rst bus_rst_b vbn_ro vbp_ro avdd avss

* vbn_ro is not used; the amplifier runs from vbp_ro alone.

* bias filter, about 300 kHz
* The filter keeps bias_mirror noise off the tail and the output source,
* and its capacitors sit on avdd so the gates follow avdd ripple.
xrf vbp_ro vbp_filt avdd sky130_fd_pr__res_high_po w=0.35 l=300
xcf1 avdd vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcf2 avdd vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail, 4 x 1 uA
xtail1 tail vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 tail vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail4 tail vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input pair is LVT because a standard PMOS at 0.5 V leaves the tail under
* 0.15 V at ss, 1.7 V. 300 um2 a side, bodies on avdd for tail headroom.
xia1 mirror bus_in tail avdd sky130_fd_pr__pfet_01v8_lvt w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xia2 mirror bus_in tail avdd sky130_fd_pr__pfet_01v8_lvt w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xia3 mirror bus_in tail avdd sky130_fd_pr__pfet_01v8_lvt w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xia4 mirror bus_in tail avdd sky130_fd_pr__pfet_01v8_lvt w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xib1 stage1 inp tail avdd sky130_fd_pr__pfet_01v8_lvt w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xib2 stage1 inp tail avdd sky130_fd_pr__pfet_01v8_lvt w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xib3 stage1 inp tail avdd sky130_fd_pr__pfet_01v8_lvt w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58
xib4 stage1 inp tail avdd sky130_fd_pr__pfet_01v8_lvt w=25 l=3 ad=7.25 as=7.25 pd=50.58 ps=50.58

* Mirror load is long and narrow to keep its noise and offset below the
* pair's. Its pole lands near the crossover at ff, so Rz is made well above
* 1/gm of xdrv and its zero covers both.
xma mirror mirror avss avss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb stage1 mirror avss avss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage, 11 x 1 uA
xdrv bus_out stage1 avss avss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsrc1 bus_out vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc2 bus_out vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc3 bus_out vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc4 bus_out vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc5 bus_out vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc6 bus_out vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc7 bus_out vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc8 bus_out vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc9 bus_out vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc10 bus_out vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc11 bus_out vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller capacitor 1.75 pF with a 24 kOhm nulling resistor
xrz stage1 comp avss sky130_fd_pr__res_high_po w=0.69 l=50
xcc1 comp bus_out sky130_fd_pr__cap_mim_m3_1 w=20.61 l=20.61
xcc2 comp bus_out sky130_fd_pr__cap_mim_m3_1 w=20.61 l=20.61

* bus reset gate
xrn bus_in bus_rst bus_out avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp bus_in bus_rst_b bus_out avdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends readout_amp
