p1db: input compression at 2.42 GHz

* Take the levels above the leaf cells
.include cells/core.spice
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
.param rf_half={sqrt(0.8*pow(10, rf_dbm/10))/2}
vrf_p rf_source_p 0 sin(0 {rf_half} 2.42g)
vrf_n rf_source_n 0 sin(0 {-rf_half} 2.42g)
rrf_p rf_source_p rf_p 50
rrf_n rf_source_n rf_n 50

.option method=gear reltol=1e-4
.control
set filetype=binary
set appendwrite
save v(if_p) v(if_n)

* Reference, then 1 dB steps from -18 dBm until one step passes 1 dB of compression
* The list bounds the sweep at 16 steps. Each run's 20 MHz line over the
* window from 60 to 110 ns is estimated here only to stop the sweep, which
* ends at a compression of 1.02 dB so that the post script, which measures
* every step itself, always finds the bracketing pair. A sweep that ends
* the list uncompressed fails in the post script.
set reference_db = 0
foreach level -30 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3
  alterparam rf_dbm = $level
  reset
  tran 5p 110n 0 5p
  write p1db.raw v(if_p) v(if_n)

  * Estimate the 20 MHz line on a 5 ps grid, points 12000 to 21999
  linearize v(if_p) v(if_n)
  let window = v(if_p)[12000,21999] - v(if_n)[12000,21999]
  let moment = time[12000,21999]
  let in_phase = 2 * mean(window * cos(2 * pi * 20e6 * moment))
  let quadrature = 2 * mean(window * sin(2 * pi * 20e6 * moment))
  let gain_db = db(sqrt(in_phase * in_phase + quadrature * quadrature)) - ($level)
  if $level = -30
    set reference_db = "$&gain_db"
  end
  let compression_db = $reference_db - gain_db
  set compression_db = "$&compression_db"
  echo "level $level dBm done, compression about $compression_db dB"
  destroy $curplot
  if $compression_db >= 1.02
    break
  end
end
.endc
.end
