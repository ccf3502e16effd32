psrr: AVDD to the stored signal and to the CTIA output at 1 MHz, transfer state
.include pixel_models.spice

* dark pixels, no exposure
.param q0=0 q1=0 q2=0 q3=0 q4=0 q5=0 q6=0 q7=0 q8=0 q9=0 q10=0 q_rest=0 t_on=1u t_off=2u t_frame=1

* The ripple is the ac 1 on AVDD. The row rail, row drivers, bias and every
* phase level hang on AVDD, vrow or AVSS as the phase drivers would hold them.
* With reset open nothing defines the summing node at DC, so a 1 GH
* inductor sits across Cf: unlike a 10 GOhm resistor it drops nothing for
* the access switches' leakage, and at 1 MHz it is 1e9 times the
* impedance of Cf.

vavdd avdd 0 dc {vdd} ac 1
vavss avss 0 0
vvref vref_source 0 0.5
rvref vref_source vref 100
cvref vref avss 10p
ibias avdd ibias 2u

xrail avdd vrow avss row_rail
xbias ibias vbn vbnc vbp vbpc vbn_ro vbp_ro avdd avss bias_mirror

* row 0 selected, reset open, C_S tracking, C_R holding
xarray inn avdd avss avss avss avss avss avss avss avss avss avss avss vrow vref avss
+ pixel_array
xota vref inn out vbn vbnc vbp vbpc avdd avss ctia_ota
xfeedback inn out avss vrow avss ctia_feedback
ldc inn out 1g
xsample out vref avss vrow avss avss vrow cr_a cr_b cs_t cs_b vrow avss cds_sh
cwire out avss 10f

.control
save v(out) v(cs_t) v(cs_b)
op
let ctia_out_op = v(out)
print ctia_out_op

ac dec 20 1k 100meg
let stored = v(cs_t) - v(cs_b)
let stored_db = -db(stored)
let out_db = -db(v(out))
meas ac psrr_db find stored_db at=1meg
meas ac psrr_ctia_out_db find out_db at=1meg
meas ac psrr_100k_db find stored_db at=100k
meas ac psrr_10meg_db find stored_db at=10meg
.endc
.end
