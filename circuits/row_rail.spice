* Filtered high level for the row drivers
.subckt row_rail avdd vrow avss
* 16 kOhm high-resistance poly, 50 squares
xr avdd vrow avss sky130_fd_pr__res_high_po w=0.35 l=17.5
* 100 pF of MIM to AVSS: a row edge (0.53 pF of line) dips it by 0.5%,
* and the 100 kHz corner takes 20 dB off AVDD ripple at 1 MHz
xc1 vrow avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=54
.ends row_rail
