ota_loop: CTIA loop gain by Tian's method, transfer and reset states, whole bitline
.include pixel_models.spice

* dark pixels, no exposure
.param q0=0 q1=0 q2=0 q3=0 q4=0 q5=0 q6=0 q7=0 q8=0 q9=0 q10=0 q_rest=0 t_on=1u t_off=2u t_frame=1

* With reset open nothing defines the summing node at DC, so the transfer
* circuit carries a 1 GH inductor across Cf. A 10 GOhm resistor there
* would carry the 70 pA (27 C, more when hot) that the 127 unselected
* access switches leak from the bitline into their discharged photodiodes,
* and would put the output 0.7 V or more above VREF. The inductor drops
* nothing at DC and is 1e9 times the impedance of Cf at 1 MHz.

vavdd avdd 0 {vdd}
vavss avss 0 0
vvref vref_source 0 0.5
rvref vref_source vref 100
cvref vref avss 10p
ibias avdd ibias 2u

xrail avdd vrow avss row_rail
xbias ibias vbn vbnc vbp vbpc vbn_ro vbp_ro avdd avss bias_mirror

* transfer state: row 0 selected, reset open, C_S tracking, C_R holding
xarray inn avdd avss avss avss avss avss avss avss avss avss avss avss vrow vref avss
+ pixel_array
xota vref inn ota_o vbn vbnc vbp vbpc avdd avss ctia_ota
vprobe out ota_o dc 0 ac 1
iprobe avss out dc 0 ac 0
xfeedback inn out avss vrow avss ctia_feedback
ldc inn out 1g
xsample out vref avss vrow avss avss vrow cr_a cr_b cs_t cs_b vrow avss cds_sh
cwire out avss 10f

* reset state: the same row still selected, reset closed, C_R and C_S tracking
xarray_r inn_r avdd avss avss avss avss avss avss avss avss avss avss avss vrow vref avss
+ pixel_array
xota_r vref inn_r ota_o_r vbn vbnc vbp vbpc avdd avss ctia_ota
vprobe_r out_r ota_o_r dc 0 ac 1
iprobe_r avss out_r dc 0 ac 0
xfeedback_r inn_r out_r avdd avss avss ctia_feedback
xsample_r out_r vref avdd vrow avss avdd vrow cr_a_r cr_b_r cs_t_r cs_b_r vrow avss cds_sh
cwire_r out_r avss 10f

.control
save v(out) v(ota_o) i(vprobe) v(out_r) v(ota_o_r) i(vprobe_r)
op
let ctia_out_op = v(out)
print ctia_out_op

* voltage injection
ac dec 40 1k 1g
set injected = $curplot
let tv = -v(ota_o)/v(out)
let tv_r = -v(ota_o_r)/v(out_r)

* current injection
alter @vprobe[acmag] = 0
alter @vprobe_r[acmag] = 0
alter @iprobe[acmag] = 1
alter @iprobe_r[acmag] = 1
ac dec 40 1k 1g
let ti = i(vprobe)/(1 - i(vprobe))
let ti_r = i(vprobe_r)/(1 - i(vprobe_r))

let loop = ({$injected}.tv*ti - 1)/({$injected}.tv + ti + 2)
let loop_r = ({$injected}.tv_r*ti_r - 1)/({$injected}.tv_r + ti_r + 2)
let loop_db = db(loop)
let loop_r_db = db(loop_r)
let loop_deg = 180/pi*cph(loop)
let loop_r_deg = 180/pi*cph(loop_r)

meas ac ugf_hz when loop_db=0 fall=last
meas ac phase_deg find loop_deg at=ugf_hz
meas ac ugf_reset_hz when loop_r_db=0 fall=last
meas ac phase_reset_deg find loop_r_deg at=ugf_reset_hz
meas ac loop_1k_db find loop_db at=1k

let pm_deg = 180 + phase_deg
let pm_reset_deg = 180 + phase_reset_deg
let ugf_mhz = ugf_hz/1e6
let ugf_reset_mhz = ugf_reset_hz/1e6
let tau_ns = 1e9/(2*pi*ugf_hz)
print pm_deg ugf_mhz tau_ns pm_reset_deg ugf_reset_mhz loop_1k_db
.endc
.end
