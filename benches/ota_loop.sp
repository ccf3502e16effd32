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

* One state of the CTIA with the whole bitline: its own VREF through a real
* source, bias and row rail, so the copies' injections stay apart
.subckt ctia_state inn out ota_o vrow row0 row1 row_rest rst rst_b shr shs shs_b shr_bot
+ shs_bot avdd avss
vvref vref_source avss 0.5
rvref vref_source vref 100
cvref vref avss 10p
ibias avdd ibias 2u
xrail avdd vrow avss row_rail
xbias ibias vbn vbnc vbp vbpc vbn_ro vbp_ro avdd avss bias_mirror
xarray inn row0 row1 avss avss avss avss avss avss avss avss avss row_rest vrow vref avss
+ pixel_array
xota vref inn ota_o vbn vbnc vbp vbpc rst avdd avss ctia_ota
xfeedback inn out rst rst_b avss ctia_feedback
xsample out vref shr shs shs_b shr_bot shs_bot cr_a cr_b cs_t cs_b vrow avss cds_sh
cwire out avss 10f
.ends ctia_state

* transfer state: row 0 selected, reset open, C_S tracking, C_R holding
xstate_t inn_t out_t ota_o_t vrow_t avdd avss avss avss vrow_t avss vrow_t avss avss vrow_t
+ avdd avss ctia_state
ldc inn_t out_t 1g

* The reset state, reset closed and C_R and C_S tracking, with every number
* of rows the sequencer selects in it: row 0 alone (the read row), rows 0
* and 1 (the read row and the reset pointer's row at the start of a read),
* none (idle, and while rst_n is low) and all 128 (the global reset)
xstate_r1 inn_r1 out_r1 ota_o_r1 vrow_r1 avdd avss avss avdd avss avdd vrow_r1 avss avdd
+ vrow_r1 avdd avss ctia_state
xstate_r2 inn_r2 out_r2 ota_o_r2 vrow_r2 avdd avdd avss avdd avss avdd vrow_r2 avss avdd
+ vrow_r2 avdd avss ctia_state
xstate_r0 inn_r0 out_r0 ota_o_r0 vrow_r0 avss avss avss avdd avss avdd vrow_r0 avss avdd
+ vrow_r0 avdd avss ctia_state
xstate_rg inn_rg out_rg ota_o_rg vrow_rg avdd avdd avdd avdd avss avdd vrow_rg avss avdd
+ vrow_rg avdd avss ctia_state

* loop breaks
vprobe_t out_t ota_o_t dc 0 ac 1
vprobe_r1 out_r1 ota_o_r1 dc 0 ac 1
vprobe_r2 out_r2 ota_o_r2 dc 0 ac 1
vprobe_r0 out_r0 ota_o_r0 dc 0 ac 1
vprobe_rg out_rg ota_o_rg dc 0 ac 1
iprobe_t avss out_t dc 0 ac 0
iprobe_r1 avss out_r1 dc 0 ac 0
iprobe_r2 avss out_r2 dc 0 ac 0
iprobe_r0 avss out_r0 dc 0 ac 0
iprobe_rg avss out_rg dc 0 ac 0

.control
set states = ( t r1 r2 r0 rg )
save v(out_t) v(ota_o_t) i(vprobe_t) v(out_r1) v(ota_o_r1) i(vprobe_r1) v(out_r2) v(ota_o_r2)
+ i(vprobe_r2) v(out_r0) v(ota_o_r0) i(vprobe_r0) v(out_rg) v(ota_o_rg) i(vprobe_rg)
op
let ctia_out_op = v(out_t)
print ctia_out_op

* voltage injection
ac dec 40 1k 1g
set injected = $curplot
foreach state $states
  let tv_$state = -v(ota_o_$state)/v(out_$state)
end

* current injection
foreach state $states
  alter vprobe_$state acmag = 0
  alter iprobe_$state acmag = 1
end
ac dec 40 1k 1g

foreach state $states
  let ti = i(vprobe_$state)/(1 - i(vprobe_$state))
  let tv = {$injected}.tv_$state
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db_$state = db(loop)
  let loop_deg_$state = 180/pi*cph(loop)
  meas ac ugf_$state when loop_db_$state=0 fall=last
  meas ac phase_$state find loop_deg_$state at=ugf_$state
  let pm_$state = 180 + phase_$state
end
meas ac loop_1k_db find loop_db_t at=1k

* ota_pm judges the lowest margin of every state
let pm_transfer_deg = pm_t
let pm_reset_deg = pm_r1
let pm_reset_two_rows_deg = pm_r2
let pm_idle_deg = pm_r0
let pm_global_reset_deg = pm_rg
let pm_deg = pm_t
foreach state r1 r2 r0 rg
  if pm_$state < pm_deg
    let pm_deg = pm_$state
  end
end
let ugf_mhz = ugf_t/1e6
let ugf_reset_mhz = ugf_r1/1e6
let ugf_global_reset_mhz = ugf_rg/1e6
let tau_ns = 1e9/(2*pi*ugf_t)
print pm_deg pm_transfer_deg pm_reset_deg pm_reset_two_rows_deg pm_idle_deg pm_global_reset_deg
print ugf_mhz ugf_reset_mhz ugf_global_reset_mhz tau_ns loop_1k_db
.endc
.end
