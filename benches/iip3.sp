iip3: two tones at 2.44 and 2.46 GHz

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

* Two tones, each at available power tone_dbm from 100 ohm, the upper one
* switched off by high_on = 0 for the single-tone run
.param tone_dbm=-25 high_on=1
.param tone_half={sqrt(0.8*pow(10, tone_dbm/10))/2}
.param high_half={high_on*tone_half}
vlow_p rf_source_p low_p sin(0 {tone_half} 2.44g)
vhigh_p low_p 0 sin(0 {high_half} 2.46g)
vlow_n rf_source_n low_n sin(0 {-tone_half} 2.44g)
vhigh_n low_n 0 sin(0 {-high_half} 2.46g)
rrf_p rf_source_p rf_p 50
rrf_n rf_source_n rf_n 50

.option method=gear reltol=1e-4
.control
set filetype=binary
set appendwrite
save v(if_p) v(if_n) v(xdut.v_locm)

* Let the bias settle before the window
* From the LO-off operating point v_locm settles with a time constant of
* 18 ns at tt (a 600 ns run of these tones), and vb_rf more slowly but by
* far less (45 ns at tt). While they drift the gain moves, which spreads each
* tone into the neighbouring 20 MHz bins. At ss_cold that leak stays above
* -100 dBc until about 225 ns, so the window starts at 250 ns.

* Single tone at the lower level for the leak into the product bins
alterparam tone_dbm = -32
alterparam high_on = 0
reset
tran 5p 300n 0 5p
write iip3.raw v(if_p) v(if_n) v(xdut.v_locm)
echo "single tone at -32 dBm done"

* Two tones at -32 and -27 dBm
alterparam high_on = 1
foreach level -32 -27
  alterparam tone_dbm = $level
  reset
  tran 5p 300n 0 5p
  write iip3.raw v(if_p) v(if_n) v(xdut.v_locm)
  echo "two tones at $level dBm done"
end
.endc
.end
