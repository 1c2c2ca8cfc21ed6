startup: bias settling after a 10 us supply ramp

* Take the levels above the leaf cells
.include cells/core.spice
.include cells/mixer.spice

* Mixer with its baseband filter load
xdut rf_p rf_n lo_p lo_n if_p if_n ibias vdd 0 mixer
rload if_p if_n 10k
cload if_p if_n 1p

* Supply and reference current ramp together over 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
ibias vdd ibias pwl(0 0 10u 50u)

* LO switched on at the ramp's end, from zero phase
vlo_p lo_source_p 0 sin(0 0.4472 2.4g 10u)
vlo_n lo_source_n 0 sin(0 -0.4472 2.4g 10u)
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50

* RF terminated, no signal
rrf_p rf_p 0 50
rrf_n rf_n 0 50

.option method=gear reltol=1e-4
.control
set filetype=binary
save v(if_p) v(if_n) i(vdd) v(xdut.vb_rf) v(xdut.v_inj) v(xdut.v_locm)

* Keep the step coarse on the ramp; the LO's own error control sets it after
* The record ends 0.3 us after the ramp. The LO part of the run costs about
* 25 times the ramp's points, so a longer record buys only time. The post
* script fails if any quantity still drifts over the final 100 ns.
tran 1n 10.3u 0 1n
write startup.raw v(if_p) v(if_n) i(vdd) v(xdut.vb_rf) v(xdut.v_inj) v(xdut.v_locm)
.endc
.end
