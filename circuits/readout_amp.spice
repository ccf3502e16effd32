* readout_amp: shared two-stage Miller amplifier and bus reset switch

.subckt readout_amp inp bus_in bus_out bus_rst bus_rst_b vbn_ro vbp_ro avdd vwell avss

* vbn_ro is not used; the amplifier runs from vbp_ro alone.

* bias filter, about 80 kHz
* The filter keeps bias_mirror noise off the tail and the output source,
* and its capacitors sit on avdd so the gates follow avdd ripple.
xrf vbp_ro vbp_filt avdd sky130_fd_pr__res_high_po w=0.35 l=300
xcf1 avdd vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcf2 avdd vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcf3 vbp_filt avdd sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6

* tail, 8 x 1 uA, each a copy of the reference diode in bias_mirror
xtail1 tail vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2 tail vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail3 tail vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail4 tail vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail5 tail vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail6 tail vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail7 tail vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail8 tail vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Input pair, LVT for tail headroom at 0.5 V in. The n-well sits on the
* tail: on avdd, its 2.6 pF of gate-to-body capacitance coupled supply
* ripple straight into the virtual-ground bus, where no loop gain removes it.
* 2000 um2 a side holds the pair's offset near 0.34 mV sigma. Offset
* storage was ruled out on noise: the sample it leaves reaches the output
* at 1/beta, more than the column-state noise itself.
xia1 mirror bus_in tail tail sky130_fd_pr__pfet_01v8_lvt w=67 l=3 ad=19.43 as=19.43 pd=134.58 ps=134.58
xia2 mirror bus_in tail tail sky130_fd_pr__pfet_01v8_lvt w=67 l=3 ad=19.43 as=19.43 pd=134.58 ps=134.58
xia3 mirror bus_in tail tail sky130_fd_pr__pfet_01v8_lvt w=67 l=3 ad=19.43 as=19.43 pd=134.58 ps=134.58
xia4 mirror bus_in tail tail sky130_fd_pr__pfet_01v8_lvt w=67 l=3 ad=19.43 as=19.43 pd=134.58 ps=134.58
xia5 mirror bus_in tail tail sky130_fd_pr__pfet_01v8_lvt w=67 l=3 ad=19.43 as=19.43 pd=134.58 ps=134.58
xia6 mirror bus_in tail tail sky130_fd_pr__pfet_01v8_lvt w=67 l=3 ad=19.43 as=19.43 pd=134.58 ps=134.58
xia7 mirror bus_in tail tail sky130_fd_pr__pfet_01v8_lvt w=67 l=3 ad=19.43 as=19.43 pd=134.58 ps=134.58
xia8 mirror bus_in tail tail sky130_fd_pr__pfet_01v8_lvt w=67 l=3 ad=19.43 as=19.43 pd=134.58 ps=134.58
xia9 mirror bus_in tail tail sky130_fd_pr__pfet_01v8_lvt w=67 l=3 ad=19.43 as=19.43 pd=134.58 ps=134.58
xia10 mirror bus_in tail tail sky130_fd_pr__pfet_01v8_lvt w=67 l=3 ad=19.43 as=19.43 pd=134.58 ps=134.58
xib1 stage1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=67 l=3 ad=19.43 as=19.43 pd=134.58 ps=134.58
xib2 stage1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=67 l=3 ad=19.43 as=19.43 pd=134.58 ps=134.58
xib3 stage1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=67 l=3 ad=19.43 as=19.43 pd=134.58 ps=134.58
xib4 stage1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=67 l=3 ad=19.43 as=19.43 pd=134.58 ps=134.58
xib5 stage1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=67 l=3 ad=19.43 as=19.43 pd=134.58 ps=134.58
xib6 stage1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=67 l=3 ad=19.43 as=19.43 pd=134.58 ps=134.58
xib7 stage1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=67 l=3 ad=19.43 as=19.43 pd=134.58 ps=134.58
xib8 stage1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=67 l=3 ad=19.43 as=19.43 pd=134.58 ps=134.58
xib9 stage1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=67 l=3 ad=19.43 as=19.43 pd=134.58 ps=134.58
xib10 stage1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=67 l=3 ad=19.43 as=19.43 pd=134.58 ps=134.58

* Mirror load at W/L = 1, so the mirror node sits within 0.1 V of the
* driver's gate. At 5/20 it sat 0.26 V above it, which left a systematic
* input offset of -2.8 mV, -5.5 mV on every dark read after the flip.
* L = 14 for its share of the offset. A standard nfet matches better but
* raises the readout noise by 12 e-.
xma mirror mirror avss avss sky130_fd_pr__nfet_01v8_lvt w=14 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmb stage1 mirror avss avss sky130_fd_pr__nfet_01v8_lvt w=14 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58

* Output stage, 11 x 1 uA. The driver is LVT: the standard nfet's thermal
* noise in the kit is several times what its gm implies.
xdrv bus_out stage1 avss avss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsrc1 bus_out vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc2 bus_out vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc3 bus_out vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc4 bus_out vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc5 bus_out vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc6 bus_out vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc7 bus_out vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc8 bus_out vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc9 bus_out vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc10 bus_out vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc11 bus_out vbp_filt avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller capacitor 5.2 pF with an 18 kOhm nulling resistor
xrz stage1 comp avss sky130_fd_pr__res_high_po w=0.69 l=37
xcc1 comp bus_out sky130_fd_pr__cap_mim_m3_1 w=20.61 l=20.61
xcc2 comp bus_out sky130_fd_pr__cap_mim_m3_1 w=20.61 l=20.61
xcc3 comp bus_out sky130_fd_pr__cap_mim_m3_1 w=20.61 l=20.61
xcc4 comp bus_out sky130_fd_pr__cap_mim_m3_1 w=20.61 l=20.61
xcc5 comp bus_out sky130_fd_pr__cap_mim_m3_1 w=20.61 l=20.61
xcc6 comp bus_out sky130_fd_pr__cap_mim_m3_1 w=20.61 l=20.61

* bus reset gate, PMOS well on the filtered row rail like its gate drive
xrn bus_in bus_rst bus_out avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp bus_in bus_rst_b bus_out vwell sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends readout_amp
