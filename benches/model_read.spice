model_read: a dark row and a 50% row through the whole channel, the first frame after the global reset
.include $ROOT/benches/channel_read.spice
.param q0=0 q1=35f q2=0 q_rest=70f t_frame=1
.model seq_logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/sequencer/readout_sequencer_cosim.vvp" "+write0=1:2:0"]

.control
set num_threads=1
save v(out) v(col) v(avdd_clean)
tran 2n 16.3u
let half = v(avdd_clean)[0]/2
meas tran dark_out find v(out) when v(col)=$&half fall=1
meas tran mid_out find v(out) when v(col)=$&half fall=2
print dark_out mid_out
.endc
.end
