settle: full-scale pixel with bright neighbours, signal sample held for 5 us
.include channel_hold.spice
.param q0=70f q_rest=70f

.control
save v(xchannel.cs_t) v(xchannel.cs_b) v(xarray.sel0) v(avdd_clean)
tran 2n 9.18u
let half = v(avdd_clean)[0]/2
* second rise: the first is the global reset
meas tran t_row_edge when v(xarray.sel0)=$&half rise=2
let stored = v(xchannel.cs_t) - v(xchannel.cs_b)
wrdata stored.txt stored
.endc
.end
