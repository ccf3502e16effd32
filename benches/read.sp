read: dark, full-scale and dark pixels through the whole channel, then two steady-state reads
.include channel_read.spice

* Frames of three rows (dark, full scale, dark) with bright neighbours. The
* default exposure (8 rows) is longer than this frame, so each row is exposed
* for one frame. The second frame reads row 0 again, then row 1 with col held
* 3 us, against which the end of the 2.5 us slot is judged.
.param q0=0 q1=70f q2=0 q_rest=70f t_frame=19.5u
.model seq_logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/sequencer/readout_sequencer_cosim.vvp" "+write0=1:3:0"
+ "+write1=18:346:4" "+write2=19:347:4" "+write3=3:350:4"]

.control
save v(out) v(col) v(avdd_clean) vavdd#branch
tran 2n 36.3u
let half = v(avdd_clean)[0]/2

* outputs at the end of each column slot
meas tran dark_0 find v(out) when v(col)=$&half fall=1
meas tran full_1 find v(out) when v(col)=$&half fall=2
meas tran dark_2 find v(out) when v(col)=$&half fall=3
meas tran dark_3 find v(out) when v(col)=$&half fall=4
* both just before an edge of col would fall, so neither holds the gate's kick
meas tran t_long_slot when v(col)=$&half rise=5
meas tran t_long_end when v(col)=$&half fall=5
let t_slot_end = t_long_slot + 2.5u - 10n
let t_held_end = t_long_end - 10n
meas tran full_4 find v(out) at=$&t_slot_end
meas tran full_4_held find v(out) at=$&t_held_end
let fs_step_v = full_1 - dark_0
let dark_mv = (dark_0 - (2*0.5 - 0.65))*1e3
let history_mv = (dark_2 - dark_0)*1e3
let dark_70c_mv = (dark_3 - (2*0.5 - 0.65))*1e3
let column_settle_mv = abs(full_4 - full_4_held)*1e3
print fs_step_v dark_mv history_mv dark_70c_mv column_settle_mv

* AVDD power over one whole row read, from one column's end to the next, bias current included
meas tran t_slot_1 when v(col)=$&half fall=1
meas tran t_slot_2 when v(col)=$&half fall=2
meas tran avdd_current avg vavdd#branch from=$&t_slot_1 to=$&t_slot_2
let power_uw = -avdd_current*v(avdd_clean)[0]*1e6
print power_uw
.endc
.end
