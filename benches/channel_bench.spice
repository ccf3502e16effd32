* Whole-channel bench: the column and the shared bus; the array and the sequencer come with each variant
.include pixel_models.spice
.include bus_load.spice
.include ../circuits/column_channel.spice

* AVDD from supply_start, ramping to the corner's supply by t_ramp, with a
* square ripple of ripple volts peak to peak at 25 MHz from t_ripple on
.param ripple=0 t_ripple=1 supply_start={vdd} t_ramp=1n
vavdd avdd_clean 0 pwl(0 {supply_start} {t_ramp} {vdd})
vripple avdd avdd_clean pulse({-ripple/2} {ripple/2} {t_ripple} 1n 1n 19n 40n)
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
