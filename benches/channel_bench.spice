* Whole-channel bench: the column and the shared bus; the array and the sequencer come with each variant
.include pixel_models.spice
.include bus_load.spice
.include ../circuits/column_channel.spice

* AVDD, with a square ripple of ripple volts peak to peak at 25 MHz from t_ripple on
.param ripple=0 t_ripple=0
vavdd avdd_clean 0 {vdd}
vripple avdd avdd_clean pulse({-ripple/2} {ripple/2} {t_ripple} 1n 1n 19n 40n)
vavss avss 0 0

* references and bias, each through a real source impedance
vvref vref_source 0 0.5
rvref vref_source vref 100
cvref vref avss 10p
vv0 v0_source 0 0.65
rv0 v0_source v0 100
cv0 v0 avss 10p
ibias avdd ibias 2u

* ngspice solves the operating point before the logic runs, so every switch is open
* there and the CTIA sits at a rail. On silicon the logic reset holds the CTIA in
* reset as the supply comes up. Starting the bitline 50 mV above VREF sends the
* CTIA to its low rail, from where the NMOS reset switch recovers it within the
* first microsecond; from the high rail it would take several.
.ic v(bl)=0.55

xchannel avdd avss vref v0 ibias bl vrow rst rst_b shr shs shs_b shr_bot shs_bot
+ col col_b bus_rst bus_rst_b bus_in out column_channel
xbus bus_in out v0 vref avdd avss bus_load
cload out avss 2p
