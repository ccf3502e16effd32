switch_ron: on-resistance of every sampling and readout gate over its signal range

vdd avdd 0 {vdd}
vref vref 0 0.5
vv0 v0 0 0.65

* Each gate is closed with one side on x and the other 1 mV above it, and
* the current in the 1 mV source gives the resistance.
vx x 0 0.8

* cds_sh, both sampling gates
xsh x vref avdd avdd 0 avdd avdd sh_cra sh_crb sh_cst sh_csb avdd 0 cds_sh
vd_cds_reset sh_cra x 1m
vd_cds_signal sh_cst x 1m

* column_switch, cs_t to bus_out
xsw x vref vref sw_crb vref sw_out v0 avdd 0 avdd 0 column_switch
vd_column sw_out x 1m

* Bus reset gate, taken as the difference between a closed and an open copy
* of the amplifier. With inp at avdd the output driver is cut off and only
* the 11 uA output source adds to the gate current, equally in both copies.
ibias avdd ibias 2u
xbias ibias vbn vbnc vbp vbpc vbn_ro vbp_ro avdd 0 bias_mirror
xamp_on avdd x amp_on avdd 0 vbn_ro vbp_ro avdd avdd 0 readout_amp
vd_bus_reset amp_on x 1m
xamp_off avdd x amp_off 0 avdd vbn_ro vbp_ro avdd avdd 0 readout_amp
vd_bus_open amp_off x 1m

.control
save vd_cds_reset#branch vd_cds_signal#branch vd_column#branch vd_bus_reset#branch vd_bus_open#branch
dc vx 0.3 1.4 0.01
let r_cds_reset = 1m/abs(vd_cds_reset#branch)
* C_R's gate is NMOS only and passes the reset level alone, so it is judged
* from 0.3 to 0.7 V
meas dc ron_cds_reset max r_cds_reset from=0.3 to=0.7
let r_cds_signal = 1m/abs(vd_cds_signal#branch)
let r_column = 1m/abs(vd_column#branch)
let r_bus_reset = 1m/abs(vd_bus_reset#branch - vd_bus_open#branch)
let ron_cds_reset_kohm = ron_cds_reset/1e3
let ron_cds_signal_kohm = vecmax(r_cds_signal)/1e3
let ron_column_kohm = vecmax(r_column)/1e3
let ron_bus_reset_kohm = vecmax(r_bus_reset)/1e3
let worst = vector(4)
let worst[0] = ron_cds_reset_kohm
let worst[1] = ron_cds_signal_kohm
let worst[2] = ron_column_kohm
let worst[3] = ron_bus_reset_kohm
let ron_max_kohm = vecmax(worst)
print ron_cds_reset_kohm ron_cds_signal_kohm ron_column_kohm ron_bus_reset_kohm ron_max_kohm
.endc

.end
