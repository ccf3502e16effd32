* Whole-channel bench: the column and the shared bus; the array and the sequencer come with each variant
.include pixel_models.spice
.include bus_load.spice
.include ../circuits/column_channel.spice

* AVDD from supply_start, ramping to the corner's supply by t_ramp
.param supply_start={vdd} t_ramp=1n
vavdd avdd_clean 0 pwl(0 {supply_start} {t_ramp} {vdd})

* up to four droops of droop volts, from t_dropN to t_backN, with 1 ns edges
.param droop=0 t_drop1=10 t_back1=11 t_drop2=12 t_back2=13 t_drop3=14 t_back3=15
+ t_drop4=16 t_back4=17
vdroop avdd_droop avdd_clean pwl(0 0 {t_drop1} 0 {t_drop1+1n} {-droop} {t_back1} {-droop}
+ {t_back1+1n} 0 {t_drop2} 0 {t_drop2+1n} {-droop} {t_back2} {-droop} {t_back2+1n} 0
+ {t_drop3} 0 {t_drop3+1n} {-droop} {t_back3} {-droop} {t_back3+1n} 0
+ {t_drop4} 0 {t_drop4+1n} {-droop} {t_back4} {-droop} {t_back4+1n} 0)

* a square ripple of ripple volts peak to peak and period t_ripple_period from
* t_ripple on, centred on the supply. It is two pulses, one for each half, so
* the supply stays at the corner's value until the ripple starts.
.param ripple=0 t_ripple=1 t_ripple_period=40n
vripple_high avdd_half avdd_droop pulse(0 {ripple/2} {t_ripple} 1n 1n {t_ripple_period/2-1n}
+ {t_ripple_period})
vripple_low avdd avdd_half pulse(0 {-ripple/2} {t_ripple+t_ripple_period/2} 1n 1n
+ {t_ripple_period/2-1n} {t_ripple_period})
vavss avss 0 0

* references and bias, each through a real source impedance
vvref vref_source 0 0.5
rvref vref_source vref 100
cvref vref avss 10p
vv0 v0_source 0 0.65
rv0 v0_source v0 100
cv0 v0 avss 10p
* 2 uA of bench current that, like the mirror output that would feed it, loses
* its current once it has less than about 0.2 V of headroom under AVDD
bibias avdd ibias i=2u*tanh(max(v(avdd)-v(ibias), 0)/0.1)

* logic reset and run, and the clock's length (no limit unless a deck sets one)
.param t_logic=30n clock_cycles=1e9

xchannel avdd avss vref v0 ibias bl vrow rst rst_b shr shs shs_b shr_bot shs_bot
+ col col_b bus_rst bus_rst_b bus_in out column_channel
xbus bus_in out v0 vref vrow avss bus_load
cload out avss 2p
