supply_step: full-scale reads with a 100 mV AVDD droop at four instants of the read, against a clean read
.include channel_read.spice

* Frames of two rows, row 0 dark and row 1 at full scale, each row exposed for
* one frame. Frame 0 follows the global reset and frame 1 is the clean
* reference. In frames 2 to 5 the supply drops 100 mV (1 ns edge) during the
* full-scale read and comes back 40 ns before the next read (tick 323): in the
* reset phase (tick 30), during transfer (tick 130), 70 ns before the signal
* sample (shs_bot off at tick 175) and in the middle of the column slot (tick
* 258). The dark read after each droop shows what the droop leaves behind,
* and frame 6 reads both rows clean again.
.param q0=0 q1=70f q_rest=70f t_on=7.245u t_off=8.145u t_frame=13u
.param droop=0.1 t_drop1=36.345u t_back1=42.205u t_drop2=51.345u t_back2=55.205u
+ t_drop3=65.175u t_back3=68.205u t_drop4=79.905u t_back4=81.205u
.model seq_logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/sequencer/readout_sequencer_cosim.vvp" "+write0=1:2:0"]

.control
save v(out) v(col) v(avdd_clean)
tran 2n 94.3u
let half = v(avdd_clean)[0]/2
meas tran clean_dark find v(out) when v(col)=$&half fall=3
meas tran clean_full find v(out) when v(col)=$&half fall=4
meas tran droop_full_reset find v(out) when v(col)=$&half fall=6
meas tran after_dark_reset find v(out) when v(col)=$&half fall=7
meas tran droop_full_transfer find v(out) when v(col)=$&half fall=8
meas tran after_dark_transfer find v(out) when v(col)=$&half fall=9
meas tran droop_full_sample find v(out) when v(col)=$&half fall=10
meas tran after_dark_sample find v(out) when v(col)=$&half fall=11
meas tran droop_full_column find v(out) when v(col)=$&half fall=12
meas tran after_dark_column find v(out) when v(col)=$&half fall=13
meas tran late_full find v(out) when v(col)=$&half fall=14
.endc
.end
