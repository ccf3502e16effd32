* Bench models of the array side: photodiode, bitline wire, row driver and row line
.include pixel_array.spice

* 13 x 13 um n+/p-well photodiode, 183 fF at 0.5 V, with a photocurrent
* that moves charge q between t_on and t_off (1 ns edges), again every t_frame
* The kit's junction model stops the transient (timestep too small) once it is
* 0.1 V forward biased, where its sidewall capacitance changes form. So the
* photocurrent rolls off near 80 mV forward: an over-range pixel saturates
* there instead of at the 0.4 V or so of silicon. Above 0 V it loses nothing.
* count photodiodes alike in parallel, q each
.subckt photodiode pd avss params: q=0 t_on=3.35u t_off=4.25u t_frame=1 count=1
xjunction avss pd sky130_fd_pr__diode_pw2nd_05v5 area={169*count} perim={52*count}
vwindow window avss pulse(0 1 {t_on} 1n 1n {t_off-t_on-1n} {t_frame})
bphoto pd avss i={count*q/(t_off-t_on)}*v(window)*max(1-exp(-(v(pd,avss)+0.08)/0.01), 0)
.ends photodiode

* 1.9 mm of 0.3 um metal 2: 0.4 pF and 800 Ohm in eight sections
.subckt bitline_wire far near avss
r1 far w1 100
c1 w1 avss 50f
r2 w1 w2 100
c2 w2 avss 50f
r3 w2 w3 100
c3 w3 avss 50f
r4 w3 w4 100
c4 w4 avss 50f
r5 w4 w5 100
c5 w5 avss 50f
r6 w5 w6 100
c6 w6 avss 50f
r7 w6 w7 100
c7 w7 avss 50f
r8 w7 near 100
c8 near avss 50f
.ends bitline_wire

* row driver of the array's decoder, a CMOS buffer on the filtered row rail
.subckt row_driver in sel vrow avss
xn1 mid in avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1 mid in vrow vrow sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 sel mid avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 sel mid vrow vrow sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends row_driver

* the drivers of the 117 rows that only the global reset selects, in parallel
.subckt row_rest_driver in sel vrow avss
xn1 mid in avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=117
xp1 mid in vrow vrow sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=117
xn2 sel mid avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=117
xp2 sel mid vrow vrow sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=117
.ends row_rest_driver

* the rest of a selected row: 127 access gates of the other columns and
* 1.9 mm of wire (0.4 pF, 400 Ohm in four sections)
.subckt row_line_load sel vref avss
r1 sel l1 100
c1 l1 avss 100f
r2 l1 l2 100
c2 l2 avss 100f
r3 l2 l3 100
c3 l3 avss 100f
r4 l3 l4 100
c4 l4 avss 100f
xgates vref l4 vref avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127
.ends row_line_load

* 117 such lines in parallel
.subckt row_rest_load sel vref avss
r1 sel l1 0.855
c1 l1 avss 11.7p
r2 l1 l2 0.855
c2 l2 avss 11.7p
r3 l2 l3 0.855
c3 l3 avss 11.7p
r4 l3 l4 0.855
c4 l4 avss 11.7p
xgates vref l4 vref avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=14859
.ends row_rest_load
