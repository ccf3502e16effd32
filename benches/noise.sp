noise: read noise at the corner's temperature, estimated from .noise and kT/C
.include pixel_models.spice
.include bus_load.spice

* This is an estimate: the spectra come from .noise in each state, and the
* sampled parts from kT/C. hawser.noise weights and integrates the spectra
* this deck writes, and adds the parts up.
* ngspice's KLU solver breaks .noise, so the deck asks for the sparse one.
.options sparse

* dark pixels, no exposure
.param q0=0 q1=0 q2=0 q3=0 q4=0 q5=0 q6=0 q7=0 q8=0 q9=0 q10=0 q_rest=0 t_on=1u t_off=2u t_frame=1

vavdd avdd 0 {vdd}
vavss avss 0 0

* Each state is its own copy of the channel, with its own references, so no
* copy adds noise to another's output (the capacitance probes at the end
* share the transfer copy's bias and add less than 0.01% to its output).
* With reset open nothing defines the summing node at DC, so the transfer
* and deselect copies carry a noiseless 1 GH inductor across Cf. A 10 GOhm
* resistor there would carry the leakage of the 127 unselected access
* switches (70 pA at 27 C) and would put the output 0.7 V above VREF. The
* inductor resonates with Cf at 16 Hz, where the CDS weight is 1e-8, and it
* is 1e9 times the impedance of Cf at 1 MHz.

* transfer state: row 0 selected, reset open, C_S tracking, C_R holding
vvref vref_source 0 dc 0.5 ac 0
rvref vref_source vref 100
cvref vref avss 10p
ibias avdd ibias 2u
xrail avdd vrow avss row_rail
xbias ibias vbn vbnc vbp vbpc vbn_ro vbp_ro avdd avss bias_mirror
xarray inn avdd avss avss avss avss avss avss avss avss avss avss avss vrow vref avss
+ pixel_array
xota vref inn out vbn vbnc vbp vbpc avss avdd avss ctia_ota
xfeedback inn out avss avdd avss ctia_feedback
ldc inn out 1g
xsample out vref avss avdd avss avss avdd cr_a cr_b cs_t cs_b avdd avss cds_sh
cwire out avss 10f

* the moment the previous row is deselected: reset open, C_R tracking the
* output, C_S disconnected, row 0 still selected. The pixel keeps what the
* integrating CTIA leaves on the bitline, so this copy too carries the 1 GH
* inductor across Cf.
vvref_r vref_source_r 0 dc 0.5 ac 0
rvref_r vref_source_r vref_r 100
cvref_r vref_r avss 10p
ibias_r avdd ibias_r 2u
xrail_r avdd vrow_r avss row_rail
xbias_r ibias_r vbn_r vbnc_r vbp_r vbpc_r vbn_ro_r vbp_ro_r avdd avss bias_mirror
xarray_r inn_r avdd avss avss avss avss avss avss avss avss avss avss avss vrow_r vref_r avss
+ pixel_array
xota_r vref_r inn_r out_r vbn_r vbnc_r vbp_r vbpc_r avss avdd avss ctia_ota
xfeedback_r inn_r out_r avss avdd avss ctia_feedback
ldc_r inn_r out_r 1g
xsample_r out_r vref_r avdd avss avdd avdd avss cr_a_r cr_b_r cs_t_r cs_b_r avdd avss cds_sh
cwire_r out_r avss 10f

* readout amplifier in the column state: sample gates open, column switches
* closed, 2 pF on the bus. Two noiseless 10 MOhm resistors only set the DC
* level of the bus (bus_out near 0.7 V); their corner is a few kHz.
vvref_b vref_source_b 0 dc 0.5 ac 0
rvref_b vref_source_b vref_b 100
cvref_b vref_b avss 10p
vv0_b v0_source_b 0 0.65
rv0_b v0_source_b v0_b 100
cv0_b v0_b avss 10p
ibias_b avdd ibias_b 2u
xbias_b ibias_b vbn_b vbnc_b vbp_b vbpc_b vbn_ro_b vbp_ro_b avdd avss bias_mirror
vhold_b hold_b 0 0.9
xsample_b hold_b vref_b avss avss avdd avss avss cr_a_b cr_b_b cs_t_b cs_b_b avdd avss cds_sh
xswitch_b cs_t_b cs_b_b cr_a_b cr_b_b bus_in_b bus_out_b v0_b avdd avss avdd avss column_switch
xamp_b vref_b bus_in_b bus_out_b avss avdd vbn_ro_b vbp_ro_b avdd avdd avss readout_amp
xbus_b bus_in_b bus_out_b v0_b vref_b avdd avss bus_load
cload_b bus_out_b avss 2p
rfb_b bus_out_b bus_in_b 10meg noisy=0
rdc_b bus_in_b dc_b 10meg noisy=0
vdc_b dc_b 0 0.3

* readout amplifier in the bus reset state, column open, for the noise that
* the bus capacitance holds when the reset opens; col rises with that charge
* still on the bus, so it reaches the output at C_bus/C_S
vvref_a vref_source_a 0 dc 0.5 ac 0
rvref_a vref_source_a vref_a 100
cvref_a vref_a avss 10p
vv0_a v0_source_a 0 0.65
rv0_a v0_source_a v0_a 100
cv0_a v0_a avss 10p
ibias_a avdd ibias_a 2u
xbias_a ibias_a vbn_a vbnc_a vbp_a vbpc_a vbn_ro_a vbp_ro_a avdd avss bias_mirror
vhold_a hold_a 0 0.9
xsample_a hold_a vref_a avss avss avdd avss avss cr_a_a cr_b_a cs_t_a cs_b_a avdd avss cds_sh
xswitch_a cs_t_a cs_b_a cr_a_a cr_b_a bus_in_a bus_out_a v0_a avss avdd avdd avss column_switch
xamp_a vref_a bus_in_a bus_out_a avdd avss vbn_ro_a vbp_ro_a avdd avdd avss readout_amp
xbus_a bus_in_a bus_out_a v0_a vref_a avdd avss bus_load
cload_a bus_out_a avss 2p

* capacitances for referring the parts to the input: Cf, the photodiode at
* 0.5 V, C_R and C_S, the bitline side of the pixel (wire, junctions, the
* input gate and Cf) with the amplifier's output held, and the readout bus
* input without the column (wire, switches, the readout amplifier's input)
vcf_a cf_a 0 dc 0.5 ac 1
vcf_b cf_b 0 dc 0.5
xcf cf_a cf_b avss avdd avss ctia_feedback
vpd pd_probe 0 dc 0.5 ac 1
xpd pd_probe avss photodiode q=0
vcs_t cs_t_c 0 dc 0.5 ac 1
vcs_b cs_b_c 0 dc 0.5
vcr_a cr_a_c 0 dc 0.5 ac 1
vcr_b cr_b_c 0 dc 0.5
xsample_c vref avss avss avss avdd avss avss cr_a_c cr_b_c cs_t_c cs_b_c avdd avss cds_sh
vbl_c inn_c 0 dc 0.5 ac 1
vout_c out_c 0 dc 0.5
xarray_c inn_c avss avss avss avss avss avss avss avss avss avss avss avss vrow vref avss
+ pixel_array
xota_c vref inn_c out_c vbn vbnc vbp vbpc avss avdd avss ctia_ota
xfeedback_c inn_c out_c avss avdd avss ctia_feedback
vbus_c bus_in_c 0 dc 0.5 ac 1
vbus_out_c bus_out_c 0 dc 0.7
xamp_c vref_b bus_in_c bus_out_c avss avdd vbn_ro_b vbp_ro_b avdd avdd avss readout_amp
xbus_c bus_in_c bus_out_c v0_b vref_b avdd avss bus_load

.control
save all
op
let ctia_out_op = v(out)
let deselect_out_op = v(out_r)
print ctia_out_op deselect_out_op

ac lin 1 1meg 1meg
let cf_f = abs(imag(i(vcf_b)))/(2*pi*1e6)
let cpd_f = abs(imag(i(vpd)))/(2*pi*1e6)
let cs_f = abs(imag(i(vcs_b)))/(2*pi*1e6)
let cr_f = abs(imag(i(vcr_b)))/(2*pi*1e6)
let cbl_f = abs(imag(i(vbl_c)))/(2*pi*1e6)
print cf_f cpd_f cs_f cr_f cbl_f
let cbus_f = abs(imag(i(vbus_c)))/(2*pi*1e6)
print cbus_f

* stored signal in the transfer state, for the CDS weighting
alter @vvref[acmag] = 1
alter @vvref_r[acmag] = 1
alter @vvref_b[acmag] = 1
noise v(cs_t, cs_b) vvref dec 20 1k 1g
setplot noise1
wrdata ctia_spectrum.txt onoise_spectrum

* photodiode of the selected row as it is deselected: the CTIA's noise that
* the pixel keeps. The access switch's own part is written beside the total,
* because hawser.noise counts it as kT Cser.
noise v(xarray_r.pd0) vvref_r dec 20 1 1g 1
setplot noise3
wrdata stored_spectrum.txt onoise_spectrum onoise.m.xarray_r.xcolumn.xaccess0.msky130_fd_pr__nfet_01v8

* bus output in the column state
noise v(bus_out_b) vvref_b dec 20 1k 1g
setplot noise5
wrdata readout_spectrum.txt onoise_spectrum

* every source's part at 500 kHz, for the noise factor: between the first
* peak of the CDS weight (316 kHz) and the loop's crossover, and above the
* 80 kHz filter on the tail bias
noise v(cs_t, cs_b) vvref lin 1 500k 500k 1
setplot noise7
print all > noise_parts.txt

* bus input in the bus reset state, which hawser.noise refers to the input at C_bus/C_S
alter @vvref_a[acmag] = 1
noise v(bus_in_a) vvref_a dec 20 1k 1g
setplot noise8
wrdata bus_reset_spectrum.txt onoise_spectrum
.endc
.end
