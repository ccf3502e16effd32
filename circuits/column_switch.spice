* column_switch: connects one column's C_S and C_R to the readout bus

.subckt column_switch cs_t cs_b cr_a cr_b bus_in bus_out v0 col col_b vwell avss

* cs_t to bus_out swings 0.35 to 1.1 V, so it is an LVT gate as in cds_sh.
* Well and col_b on vrow: 127 off switches hang on each bus, and from AVDD
* their junctions and overlap carried supply ripple into it.
xnt cs_t col bus_out avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpt cs_t col_b bus_out vwell sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

* bus_in side, near VREF
xnb cs_b col bus_in avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna cr_a col bus_in avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* C_R bottom plate to V0
xnv cr_b col v0 avss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends column_switch
