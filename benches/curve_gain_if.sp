curve_gain_if: conversion gain at one IF frequency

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

* RF at 2.40 GHz plus f_if, -30 dBm available from 100 ohm
* A multiple of 20 MHz is whole in the 50 ns window. A lower IF takes one
* whole period as its window, which 2.40 GHz also fills exactly.
.param f_if=20e6
.param window={f_if < 20e6 ? 1/f_if : 50n}
vrf_p rf_source_p 0 sin(0 14.142m {2.4g + f_if})
vrf_n rf_source_n 0 sin(0 -14.142m {2.4g + f_if})
rrf_p rf_source_p rf_p 50
rrf_n rf_source_n rf_n 50

* Run 60 ns for the bias, then the window
.tran 5p {60n + window} 0 5p

.option method=gear reltol=1e-4
.control
set filetype=binary
save v(if_p) v(if_n)
run
write curve_gain_if.raw v(if_p) v(if_n)
.endc
.end
