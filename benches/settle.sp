settle: full-scale pixel with bright neighbours, its signal sample held 5 us, then one product row of hold
.include channel_read.spice

* Read 0 is full scale with shs held 250 clocks past the row edge, for the
* settling and the drift. Read 1 is a 200% pixel with the default sample
* timing and no column slot; the clock stops at its tick 240, with the CTIA
* back in reset and its row selected, and the stored difference is held for
* one product row of 128 slots (133 us) from there.
.param q0=70f q1=140f q_rest=70f clock_cycles=902
.model seq_logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/sequencer/readout_sequencer_cosim.vvp" "+write0=1:2:0"
+ "+write1=13:351:0" "+write2=14:352:0" "+write3=15:354:0" "+write4=16:370:0" "+write5=17:371:0"
+ "+write6=18:496:0" "+write7=19:497:0" "+write8=3:500:0"
+ "+write9=13:175:1" "+write10=14:176:1" "+write11=15:178:1" "+write12=16:4000:1"
+ "+write13=17:4001:1" "+write14=18:4002:1" "+write15=3:4095:1"]

.control
save v(xchannel.cs_t) v(xchannel.cs_b) v(xchannel.cr_a) v(xchannel.cr_b) v(xarray.sel0) v(xarray.sel1)
+ v(shs) v(avdd_clean)
tran 2n 151.2u 0 20n
let half = v(avdd_clean)[0]/2

* second rise: the first is the global reset
meas tran t_row_edge when v(xarray.sel0)=$&half rise=2
let stored = v(xchannel.cs_t) - v(xchannel.cs_b)
wrdata stored.txt stored

* hold from 1 us after the 200% pixel's signal sample, for 133 us
meas tran t_held when v(shs)=$&half fall=4
let t_hold_start = t_held + 1u
let t_hold_end = t_hold_start + 133u
let difference = v(xchannel.cs_t) - v(xchannel.cs_b) - v(xchannel.cr_a) + v(xchannel.cr_b)
meas tran held_start find difference at=$&t_hold_start
meas tran held_end find difference at=$&t_hold_end
let hold_droop_mv = (held_end - held_start)*1e3
print hold_droop_mv
.endc
.end
