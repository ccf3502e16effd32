* The shared readout amplifier with one column, its phase drivers and the bus load
.include bus_load.spice

* Levels the column samples (vr, vs), the end of the bus reset and the column
* slot (t_col to t_col_end); the sample edges follow the sequencer's register
* defaults
.param vr=0.5 vs=0.5 t_col=3.92u t_col_end=6.92u t_bus_off=3.9u

* supplies, references and bias
vavdd avdd 0 {vdd}
vavss avss 0 0
vvref vref_source 0 0.5
rvref vref_source vref 100
cvref vref avss 10p
vv0 v0_source 0 0.65
rv0 v0_source v0 100
cv0 v0 avss 10p
ibias avdd ibias 2u
xbias ibias vbn vbnc vbp vbpc vbn_ro vbp_ro avdd avss bias_mirror

* CTIA output, held at the reset level and stepped to the signal level
* while C_S tracks, through about the closed-loop CTIA's output resistance
vctia ctia_source avss pwl(0 {vr} 2.1u {vr} 2.2u {vs})
rctia ctia_source ctia 1k

* logic edges, 1 ns through the 2 kOhm source impedance of the sequencer's outputs
vshr shr_a avss pwl(0 {vdd} 1.94u {vdd} 1.941u 0)
vshr_bot shr_bot_a avss pwl(0 {vdd} 1.92u {vdd} 1.921u 0)
vshs shs_a avss pwl(0 {vdd} 1.22u {vdd} 1.221u 0 2.04u 0 2.041u {vdd} 3.52u {vdd} 3.521u 0)
vshs_bot shs_bot_a avss pwl(0 {vdd} 1.20u {vdd} 1.201u 0 2.02u 0 2.021u {vdd} 3.50u {vdd} 3.501u 0)
vbus_rst bus_rst_a avss pwl(0 {vdd} {t_bus_off} {vdd} {t_bus_off+1n} 0 {t_col_end+20n} 0 {t_col_end+21n} {vdd})
vcol col_a avss pwl(0 0 {t_col} 0 {t_col+1n} {vdd} {t_col_end} {vdd} {t_col_end+1n} 0)
rshr shr_a shr_in 2k
rshr_bot shr_bot_a shr_bot_in 2k
rshs shs_a shs_in 2k
rshs_bot shs_bot_a shs_bot_in 2k
rbus_rst bus_rst_a bus_rst_in 2k
rcol col_a col_in 2k
xrail avdd vrow avss row_rail
xdrive avss shr_in shs_in shr_bot_in shs_bot_in col_in bus_rst_in
+ rst rst_b shr shs shs_b shr_bot shs_bot col col_b bus_rst bus_rst_b avdd vrow avss phase_driver

* column, bus and amplifier; the amplifier's supply current is read in vamp_supply
xsample ctia vref shr shs shs_b shr_bot shs_bot cr_a cr_b cs_t cs_b vrow avss cds_sh
xswitch cs_t cs_b cr_a cr_b bus_in out v0 col col_b vrow avss column_switch
xamp vref bus_in out bus_rst bus_rst_b vbn_ro vbp_ro avdd_amp vrow avss readout_amp
vamp_supply avdd avdd_amp 0
xbus bus_in out v0 vref vrow avss bus_load
cload out avss 2p

* estimated column wiring, as in column_channel
cwire_cr_a cr_a avss 10f
cwire_cr_b cr_b avss 10f
cwire_cs_t cs_t avss 10f
cwire_cs_b cs_b avss 10f
