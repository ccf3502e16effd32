* phase_driver: CMOS phase drivers for the column switches

* Every phase is two inverters from its logic input. A named complement is
* one inverter straight from the input, in parallel with the small first
* stage of the true output, so the pair is skewed by that stage alone.
* The pfets are drawn at 0.18 um because at 0.15 um they leak about 27 nA/um
* at ff 70 C, which came to 0.25 uA of static current for this block.
* The gates that touch the signal while the CTIA integrates (rst_b, shs,
* shs_b, shs_bot) take their high level from vrow, the row drivers' filtered
* rail, because from AVDD they coupled 3 mV/V of its ripple at 1 MHz into
* the stored signal. col_b and bus_rst_b sit on vrow too, because the PMOS
* switches they drive hang on the readout bus, a virtual ground. The first
* stages stay on AVDD.

.subckt phase_driver rst_in shr_in shs_in shr_bot_in shs_bot_in col_in bus_rst_in
+ rst rst_b shr shs shs_b shr_bot shs_bot col col_b bus_rst bus_rst_b avdd vrow avss

* rst and rst_b, CTIA reset gates; rst also drives the bench's wiring, hence the wider stage
xrst1n rst_x rst_in avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst1p rst_x rst_in avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.18
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst2n rst rst_x avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst2p rst rst_x avdd avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18
+ ad=0.696 as=0.696 pd=5.38 ps=5.38
xrst3n rst_b rst_in avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst3p rst_b rst_in vrow vrow sky130_fd_pr__pfet_01v8 w=1 l=0.18
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* shr, the C_R top-plate gate
xshr1n shr_x shr_in avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshr1p shr_x shr_in avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.18
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xshr2n shr shr_x avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshr2p shr shr_x avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.18
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* shs and shs_b
xshs1n shs_x shs_in avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshs1p shs_x shs_in avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.18
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xshs2n shs shs_x avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshs2p shs shs_x vrow vrow sky130_fd_pr__pfet_01v8 w=1 l=0.18
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xshs3n shs_b shs_in avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshs3p shs_b shs_in vrow vrow sky130_fd_pr__pfet_01v8 w=1 l=0.18
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* shr_bot, bottom-plate switch
xshrbot1n shr_bot_x shr_bot_in avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshrbot1p shr_bot_x shr_bot_in avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.18
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xshrbot2n shr_bot shr_bot_x avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshrbot2p shr_bot shr_bot_x avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.18
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* shs_bot, bottom-plate switch
xshsbot1n shs_bot_x shs_bot_in avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshsbot1p shs_bot_x shs_bot_in avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.18
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xshsbot2n shs_bot shs_bot_x avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshsbot2p shs_bot shs_bot_x vrow vrow sky130_fd_pr__pfet_01v8 w=1 l=0.18
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* col and col_b, column select
xcol1n col_x col_in avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcol1p col_x col_in avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.18
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcol2n col col_x avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcol2p col col_x avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.18
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcol3n col_b col_in avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcol3p col_b col_in vrow vrow sky130_fd_pr__pfet_01v8 w=1 l=0.18
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* bus_rst and bus_rst_b, bus reset gates of a few tens of fF each, hence the wider
* output stages
xbusrst1n bus_rst_x bus_rst_in avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbusrst1p bus_rst_x bus_rst_in avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.18
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbusrst2n bus_rst bus_rst_x avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbusrst2p bus_rst bus_rst_x avdd avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18
+ ad=0.696 as=0.696 pd=5.38 ps=5.38
xbusrst3n bus_rst_b bus_rst_in avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbusrst3p bus_rst_b bus_rst_in vrow vrow sky130_fd_pr__pfet_01v8 w=2.4 l=0.18
+ ad=0.696 as=0.696 pd=5.38 ps=5.38

.ends phase_driver
