* bus_load: the other 127 columns on the readout bus

* Each bus is 5.8 mm of met2, 0.6 um wide at 0.125 Ohm/sq (1.21 kOhm) with
* 1.2 pF to ground, in four RC sections. The off switches of the other
* columns hang at the middle of the run with their far plates on vref.
.subckt bus_load bus_in bus_out v0 vref vwell avss

* bus_out wire
co0 bus_out avss 150f
ro1 bus_out o1 302
co1 o1 avss 300f
ro2 o1 o2 302
co2 o2 avss 300f
ro3 o2 o3 302
co3 o3 avss 300f
ro4 o3 o4 302
co4 o4 avss 150f

* bus_in wire
ci0 bus_in avss 150f
ri1 bus_in i1 302
ci1 i1 avss 300f
ri2 i1 i2 302
ci2 i2 avss 300f
ri3 i2 i3 302
ci3 i3 avss 300f
ri4 i3 i4 302
ci4 i4 avss 150f

* off column switches, same devices as column_switch
xnt vref avss o2 avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=127
xpt vref vwell o2 vwell sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=127
xnb vref avss i2 avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=127
xna vref avss i2 avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=127
xnv vref avss v0 avss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=127

.ends bus_load
