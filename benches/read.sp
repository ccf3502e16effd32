read: a dark, a full-scale and a dark pixel through the whole channel
.include channel_read.spice
.param q0=0 q1=70f q2=0 q_rest=70f

.control
save v(out) v(col) v(rst) v(avdd_clean) vavdd#branch
tran 2n 15.6u
let half = v(avdd_clean)[0]/2

* outputs at the end of each column phase
meas tran dark_0 find v(out) when v(col)=$&half fall=1
meas tran full_1 find v(out) when v(col)=$&half fall=2
meas tran dark_2 find v(out) when v(col)=$&half fall=3
let fs_step_v = full_1 - dark_0
let dark_mv = (dark_0 - (2*0.5 - 0.65))*1e3
let history_mv = (dark_2 - dark_0)*1e3
print fs_step_v dark_mv history_mv

* AVDD power over the full-scale read, from its reset edge to the next, bias current included
meas tran t_read_1 when v(rst)=$&half rise=2
meas tran t_read_2 when v(rst)=$&half rise=3
meas tran avdd_current avg vavdd#branch from=$&t_read_1 to=$&t_read_2
let power_uw = -avdd_current*v(avdd_clean)[0]*1e6
print power_uw
.endc
.end
