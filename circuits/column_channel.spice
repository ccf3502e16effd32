* One column with the shared readout amplifier, bias and row rail
.subckt column_channel avdd avss vref v0 ibias bl vrow
+ rst rst_b shr shs shs_b shr_bot shs_bot col col_b bus_rst bus_rst_b bus_in out

* bias and row rail
xbias ibias vbn vbnc vbp vbpc vbn_ro vbp_ro avdd avss bias_mirror
xrail avdd vrow avss row_rail

* charge amplifier
xota vref bl ctia_out vbn vbnc vbp vbpc rst avdd avss ctia_ota
xfeedback bl ctia_out rst rst_b avss ctia_feedback

* sample-and-hold and column switch
* C_S's PMOS n-well on vrow, so no signal junction sits on AVDD
xsample ctia_out vref shr shs shs_b shr_bot shs_bot cr_a cr_b cs_t cs_b vrow avss cds_sh
xswitch cs_t cs_b cr_a cr_b bus_in out v0 col col_b vrow avss column_switch

* shared readout amplifier
xamp vref bus_in out bus_rst bus_rst_b vbn_ro vbp_ro avdd vrow avss readout_amp

* Estimated wiring between the drawn blocks, which no layout here draws yet:
* about 120 um of met2 from the amplifier's output past Cf to C_S and C_R,
* and short runs from the plates to the column switch
cwire_out ctia_out avss 10f
cwire_cr_a cr_a avss 5f
cwire_cr_b cr_b avss 5f
cwire_cs_t cs_t avss 5f
cwire_cs_b cs_b avss 5f
.ends column_channel
