buffer_loop: readout amplifier loop gain in the bus reset and column states
.include bus_load.spice

* supplies and bias
vdd avdd 0 {vdd}
ibias avdd ibias 2u
xbias ibias vbn vbnc vbp vbpc vbn_ro vbp_ro avdd 0 bias_mirror

* references through their source resistance
vref vref_src 0 0.5
rref vref_src vref 100
vv0 v0_src 0 0.65
rv0 v0_src v0 100

* CTIA output, held by the open sample gates
vin col_in 0 0.9

* bus reset state. The reset gate inside readout_amp joins bus_out and bus_in
* behind the break, so it is held open here and the loop is closed through a
* replica of it (same devices) on the load side of the break.
xa_amp vref a_in a_amp 0 avdd vbn_ro vbp_ro avdd avdd 0 readout_amp
via a_lo a_amp dc 0 ac 0
iia 0 a_lo dc 0 ac 0
xa_rn a_in avdd a_lo 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa_rp a_in 0 a_lo avdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
ca_load a_lo 0 2p
xa_bus a_in a_lo v0 vref avdd 0 bus_load
xa_sh col_in vref 0 0 avdd 0 0 a_cra a_crb a_cst a_csb avdd 0 cds_sh
xa_sw a_cst a_csb a_cra a_crb a_in a_lo v0 0 avdd avdd 0 column_switch

* column state: one column with its sample switches open and its readout
* switches closed. The 10 MOhm pair only sets the DC level (bus_out near
* 0.7 V). Its corner is a few kHz, far below the 1 MHz crossover.
xb_amp vref b_in b_amp 0 avdd vbn_ro vbp_ro avdd avdd 0 readout_amp
vib b_lo b_amp dc 0 ac 0
iib 0 b_lo dc 0 ac 0
cb_load b_lo 0 2p
xb_bus b_in b_lo v0 vref avdd 0 bus_load
xb_sh col_in vref 0 0 avdd 0 0 b_cra b_crb b_cst b_csb avdd 0 cds_sh
xb_sw b_cst b_csb b_cra b_crb b_in b_lo v0 avdd 0 avdd 0 column_switch
rb_fb b_lo b_in 10meg
rb_dc b_in b_dc 10meg
vb_dc b_dc 0 0.3

.control
save v(a_amp) v(a_lo) via#branch v(b_amp) v(b_lo) vib#branch
op
let bus_out_op = v(a_amp)
let bus_out_column_op = v(b_amp)
print bus_out_op bus_out_column_op

* voltage injection
alter via acmag = 1
alter vib acmag = 1
ac dec 40 10 1g

* current injection
alter via acmag = 0
alter vib acmag = 0
alter iia acmag = 1
alter iib acmag = 1
ac dec 40 10 1g

* Tian's loop gain, with ac1 the voltage and ac2 the current injection
let ta = -1/(1 - 1/(2*(ac1.via#branch*v(a_lo) - ac1.v(a_lo)*via#branch) + ac1.v(a_lo) + via#branch))
let tb = -1/(1 - 1/(2*(ac1.vib#branch*v(b_lo) - ac1.v(b_lo)*vib#branch) + ac1.v(b_lo) + vib#branch))
let ta_db = db(ta)
let tb_db = db(tb)
let ta_deg = 180/pi*cph(ta)
let tb_deg = 180/pi*cph(tb)
let dc_loop_gain_db = ta_db[0]
print dc_loop_gain_db

meas ac ugf_bus_reset when ta_db=0 fall=1
meas ac ugf_column when tb_db=0 fall=1
meas ac phase_bus_reset find ta_deg at=ugf_bus_reset
meas ac phase_column find tb_deg at=ugf_column

let pm_bus_reset_deg = 180 + phase_bus_reset
let pm_column_deg = 180 + phase_column
let pm_deg = pm_bus_reset_deg
if pm_column_deg < pm_bus_reset_deg
  let pm_deg = pm_column_deg
end
let ugf_bus_reset_mhz = ugf_bus_reset/1e6
let ugf_column_mhz = ugf_column/1e6
print pm_bus_reset_deg pm_column_deg pm_deg ugf_bus_reset_mhz ugf_column_mhz
.endc

.end
