noise: DSB noise figure estimate from .noise

* ngspice has no periodic noise analysis, so the quad is frozen: once fully
* switched and once at the LO crossing. post/noise.py weights the two. Noise
* made after the quad is read at the 20 MHz output, noise made before it at
* the transconductor drains at 2.42 GHz, where the RF couplers pass it.

* Take the levels above the leaf cells
.include cells/core.spice
.include cells/mixer.spice

* Mixer with its baseband filter load, the load kept noiseless
xdut rf_p rf_n lo_p lo_n if_p if_n ibias vdd 0 mixer
vdd vdd 0 {vdd}
ibias vdd ibias 50u
rload if_p if_n 10k noisy=0
cload if_p if_n 1p

* LO terminated, no signal
rlo_p lo_p 0 50
rlo_n lo_n 0 50

* RF source, 1 V differential open-circuit, noiseless so only the mixer counts
vrf_p rf_source_p 0 dc 0 ac 0.5
vrf_n rf_source_n 0 dc 0 ac 0.5 180
rrf_p rf_source_p rf_p 50 noisy=0
rrf_n rf_source_n rf_n 50 noisy=0

* Hold the quad gates 0.2 V either side of v_locm through their 20 kohm feeds
.param hold=0
ihold_p 0 xdut.gate_p dc {hold}
ihold_n xdut.gate_n 0 dc {hold}

.option reltol=1e-4
.control
set filetype=binary
set appendwrite

* Switched and crossing states, in that order
foreach current 10u 0
  alterparam hold = $current
  reset
  op
  echo "state hold $current: gate_p - gate_n = $&v(xdut.gate_p) - $&v(xdut.gate_n)"
  let gate_difference = v(xdut.gate_p) - v(xdut.gate_n)
  echo "gate_difference = $&gate_difference"
  noise v(if_p, if_n) vrf_p lin 1 20meg 20meg 1
  write noise.raw
  noise v(xdut.xcore.d_p, xdut.xcore.d_n) vrf_p lin 1 2.42g 2.42g 1
  write noise.raw
  ac lin 1 20meg 20meg
  write noise.raw v(if_p) v(if_n) v(xdut.xcore.xgm.gate_p) v(xdut.xcore.xgm.gate_n)
  ac lin 1 2.42g 2.42g
  write noise.raw v(xdut.xcore.xgm.gate_p) v(xdut.xcore.xgm.gate_n) v(xdut.xcore.d_p) v(xdut.xcore.d_n)
end
.endc
.end
