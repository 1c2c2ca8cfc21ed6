curve_gain_pin: conversion gain at one input power

* Take the levels above the leaf cells
.include cells/core.spice
.include cells/bias.spice
.include cells/lo_buffer.spice
.include cells/if_buffer.spice
.include cells/mixer.spice

* Mixer with its baseband filter load
xdut rf_p rf_n lo_p lo_n if_p if_n ibias vdd 0 mixer
vdd vdd 0 {vdd}
ibias vdd ibias 50u
rload if_p if_n 10k
cload if_p if_n 1p

* LO at 2.40 GHz, 0 dBm available from 100 ohm
vlo_p lo_source_p 0 sin(0 0.4472 2.4g)
vlo_n lo_source_n 0 sin(0 -0.4472 2.4g)
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50

* RF at 2.42 GHz, available power rf_dbm from 100 ohm
.param rf_dbm=-30
.param rf_half={sqrt(0.8*pow(10,rf_dbm/10))/2}
vrf_p rf_source_p 0 sin(0 {rf_half} 2.42g)
vrf_n rf_source_n 0 sin(0 {-rf_half} 2.42g)
rrf_p rf_source_p rf_p 50
rrf_n rf_source_n rf_n 50

.option method=gear reltol=1e-4
.control
set filetype=binary
save v(if_p) v(if_n)
tran 5p 110n 0 5p
write curve_gain_pin.raw v(if_p) v(if_n)
.endc
.end
