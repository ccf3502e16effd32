psrr: AVDD to the output after CDS at 1 MHz, from the reset-sample, transfer and column states
.include pixel_models.spice
.include bus_load.spice

* dark pixels, no exposure
.param q0=0 q1=0 q2=0 q3=0 q4=0 q5=0 q6=0 q7=0 q8=0 q9=0 q10=0 q_rest=0 t_on=1u t_off=2u t_frame=1

* The ripple is the ac 1 on AVDD. Each state is its own copy of the column,
* with its own bias, row rail and references. The row rail, row drivers,
* bias and every phase level hang on AVDD, vrow or AVSS as the phase drivers
* would hold them.
* With reset open nothing defines the summing node at DC, so a 1 GH
* inductor sits across Cf: unlike a 10 GOhm resistor it drops nothing for
* the access switches' leakage, and at 1 MHz it is 1e9 times the
* impedance of Cf.

vavdd avdd 0 dc {vdd} ac 1
vavss avss 0 0

* reset-sample state: reset open, no row selected, C_R tracking, C_S open
vvref_r vref_source_r 0 0.5
rvref_r vref_source_r vref_r 100
cvref_r vref_r avss 10p
ibias_r avdd ibias_r 2u
xrail_r avdd vrow_r avss row_rail
xbias_r ibias_r vbn_r vbnc_r vbp_r vbpc_r vbn_ro_r vbp_ro_r avdd avss bias_mirror
xarray_r inn_r avss avss avss avss avss avss avss avss avss avss avss avss vrow_r vref_r avss
+ pixel_array
xota_r vref_r inn_r out_r vbn_r vbnc_r vbp_r vbpc_r avss avdd avss ctia_ota
xfeedback_r inn_r out_r avss vrow_r avss ctia_feedback
ldc_r inn_r out_r 1g
xsample_r out_r vref_r avdd avss vrow_r avdd avss cr_a_r cr_b_r cs_t_r cs_b_r vrow_r avss cds_sh
cwire_r out_r avss 10f

* transfer state: row 0 selected, reset open, C_S tracking, C_R holding
vvref_s vref_source_s 0 0.5
rvref_s vref_source_s vref_s 100
cvref_s vref_s avss 10p
ibias_s avdd ibias_s 2u
xrail_s avdd vrow_s avss row_rail
xbias_s ibias_s vbn_s vbnc_s vbp_s vbpc_s vbn_ro_s vbp_ro_s avdd avss bias_mirror
xarray_s inn_s avdd avss avss avss avss avss avss avss avss avss avss avss vrow_s vref_s avss
+ pixel_array
xota_s vref_s inn_s out_s vbn_s vbnc_s vbp_s vbpc_s avss avdd avss ctia_ota
xfeedback_s inn_s out_s avss vrow_s avss ctia_feedback
ldc_s inn_s out_s 1g
xsample_s out_s vref_s avss vrow_s avss avss vrow_s cr_a_s cr_b_s cs_t_s cs_b_s vrow_s avss cds_sh
cwire_s out_s avss 10f

* column state: sample gates open, the CTIA in reset, col on, bus reset open,
* 2 pF and the other 127 columns on the bus. Two 10 MOhm resistors only set
* the bus's DC level (output near 0.7 V); their corner is a few kHz.
vvref_c vref_source_c 0 0.5
rvref_c vref_source_c vref_c 100
cvref_c vref_c avss 10p
vv0_c v0_source_c 0 0.65
rv0_c v0_source_c v0_c 100
cv0_c v0_c avss 10p
ibias_c avdd ibias_c 2u
xrail_c avdd vrow_c avss row_rail
xbias_c ibias_c vbn_c vbnc_c vbp_c vbpc_c vbn_ro_c vbp_ro_c avdd avss bias_mirror
xarray_c inn_c avdd avss avss avss avss avss avss avss avss avss avss avss vrow_c vref_c avss
+ pixel_array
xota_c vref_c inn_c out_c vbn_c vbnc_c vbp_c vbpc_c avdd avdd avss ctia_ota
xfeedback_c inn_c out_c avdd avss avss ctia_feedback
xsample_c out_c vref_c avss avss vrow_c avss avss cr_a_c cr_b_c cs_t_c cs_b_c vrow_c avss cds_sh
cwire_c out_c avss 10f
cwire_cr_a_c cr_a_c avss 5f
cwire_cr_b_c cr_b_c avss 5f
cwire_cs_t_c cs_t_c avss 5f
cwire_cs_b_c cs_b_c avss 5f
xswitch_c cs_t_c cs_b_c cr_a_c cr_b_c bus_in_c bus_out_c v0_c avdd avss vrow_c avss column_switch
xamp_c vref_c bus_in_c bus_out_c avss vrow_c vbn_ro_c vbp_ro_c avdd vrow_c avss readout_amp
xbus_c bus_in_c bus_out_c v0_c vref_c vrow_c avss bus_load
cload_c bus_out_c avss 2p
rfb_c bus_out_c bus_in_c 10meg
rdc_c bus_in_c dc_c 10meg
vdc_c dc_c 0 0.3

.control
save v(out_s) v(out_r) v(cr_a_r) v(cr_b_r) v(cs_t_s) v(cs_b_s) v(bus_out_c)
op
let ctia_out_op = v(out_s)
let reset_out_op = v(out_r)
let bus_out_op = v(bus_out_c)
print ctia_out_op reset_out_op bus_out_op

ac dec 20 1k 100meg
let h_r = v(cr_a_r) - v(cr_b_r)
let h_s = v(cs_t_s) - v(cs_b_s)
let h_col = v(bus_out_c)

* The output takes Vs at the signal sample and Vr t_cds before it: shr_bot
* off at clock 96, shs_bot off at clock 175 with the register defaults.
let t_cds = 1.58e-6
let w_t = 2*pi*real(frequency)*t_cds
let h_cds = h_s - h_r*(cos(w_t) - j(sin(w_t)))
let cds_db = -db(h_cds)
let read_db = -db(mag(h_cds) + mag(h_col))
let vr_db = -db(h_r)
let vs_db = -db(h_s)
let col_db = -db(h_col)
let out_db = -db(v(out_s))
meas ac psrr_db find cds_db at=1meg
meas ac psrr_read_db find read_db at=1meg
meas ac psrr_vr_db find vr_db at=1meg
meas ac psrr_vs_db find vs_db at=1meg
meas ac psrr_col_db find col_db at=1meg
meas ac psrr_ctia_out_db find out_db at=1meg
meas ac psrr_100k_db find cds_db at=100k
meas ac psrr_10meg_db find cds_db at=10meg
.endc
.end
