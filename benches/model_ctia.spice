model_ctia: the CTIA with its bitline and sample capacitors, reading 25, 75 and 130% of full scale
* Included by hawser/model_bench.py after the corner's models and cells; $ROOT
* is the project's root.
.include $ROOT/benches/pixel_models.spice
.include $ROOT/benches/sequencer_drive.spice

* supply, references and bias, as in the whole-channel bench
vavdd avdd 0 {vdd}
vavss avss 0 0
vvref vref_source 0 0.5
rvref vref_source vref 100
cvref vref avss 10p
bibias avdd ibias i=2u*tanh(max(v(avdd)-v(ibias), 0)/0.1)
xbias ibias vbn vbnc vbp vbpc vbn_ro vbp_ro avdd avss bias_mirror
xrail avdd vrow avss row_rail

* charge amplifier, loaded by C_R and C_S
xota vref bl ctia_out vbn vbnc vbp vbpc rst avdd avss ctia_ota
xfeedback bl ctia_out rst rst_b avss ctia_feedback
xsample ctia_out vref shr shs shs_b shr_bot shs_bot cr_a cr_b cs_t cs_b vrow avss cds_sh
cwire_out ctia_out avss 10f
cwire_cr_a cr_a avss 5f
cwire_cr_b cr_b avss 5f
cwire_cs_t cs_t avss 5f
cwire_cs_b cs_b avss 5f

* array, one frame of three rows with bright neighbours
.param q0=17.5f q1=52.5f q2=91f q_rest=70f t_on=3.35u t_off=4.25u t_frame=1
.param q3=0 q4=0 q5=0 q6=0 q7=0 q8=0 q9=0 q10=0
xarray bl row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row_rest vrow vref avss pixel_array
.param t_logic=30n clock_cycles=1e9
xdrive rst rst_b shr shs shs_b shr_bot shs_bot col col_b bus_rst bus_rst_b row0 row1 row2 row3 row4
+ row5 row6 row7 row8 row9 row10 row_rest avdd vrow avss sequencer_drive
.model seq_logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/sequencer/readout_sequencer_cosim.vvp" "+write0=1:3:0"]

.control
set num_threads=1
save v(avdd) v(ctia_out) v(rst) v(shr_bot) v(shs_bot) v(row1)
tran 2n 19.8u
let half = v(avdd)[0]/2

* each row: the CTIA output in reset, and 5 ns before the bottom plates of
* C_R and C_S open, clear of their gate edges
meas tran t_reset_0 when v(rst)=$&half fall=1
meas tran t_vr_0 when v(shr_bot)=$&half fall=1
meas tran t_vs_0 when v(shs_bot)=$&half fall=2
let t_reset_0 = t_reset_0 - 5n
let t_vr_0 = t_vr_0 - 5n
let t_vs_0 = t_vs_0 - 5n
meas tran reset_0 find v(ctia_out) at=$&t_reset_0
meas tran vr_0 find v(ctia_out) at=$&t_vr_0
meas tran vs_0 find v(ctia_out) at=$&t_vs_0
meas tran t_reset_1 when v(rst)=$&half fall=2
meas tran t_vr_1 when v(shr_bot)=$&half fall=2
meas tran t_vs_1 when v(shs_bot)=$&half fall=4
let t_reset_1 = t_reset_1 - 5n
let t_vr_1 = t_vr_1 - 5n
let t_vs_1 = t_vs_1 - 5n
meas tran reset_1 find v(ctia_out) at=$&t_reset_1
meas tran vr_1 find v(ctia_out) at=$&t_vr_1
meas tran vs_1 find v(ctia_out) at=$&t_vs_1
meas tran t_reset_2 when v(rst)=$&half fall=3
meas tran t_vr_2 when v(shr_bot)=$&half fall=3
meas tran t_vs_2 when v(shs_bot)=$&half fall=6
let t_reset_2 = t_reset_2 - 5n
let t_vr_2 = t_vr_2 - 5n
let t_vs_2 = t_vs_2 - 5n
meas tran reset_2 find v(ctia_out) at=$&t_reset_2
meas tran vr_2 find v(ctia_out) at=$&t_vr_2
meas tran vs_2 find v(ctia_out) at=$&t_vs_2
print reset_0 reset_1 reset_2 vr_0 vr_1 vr_2 vs_0 vs_1 vs_2

* the 75% step from the row edge to its sample, for the settling fit
meas tran edge_1 when v(row1)=$&half rise=2
meas tran sample_1 when v(shs_bot)=$&half fall=4
print edge_1 sample_1
linearize v(ctia_out)
wrdata ctia_step.txt v(ctia_out)
.endc
.end
