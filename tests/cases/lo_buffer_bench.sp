* LO buffer bench

* Load the typical models
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../cells/lo_buffer.spice

* Set the corner
.temp 27
.param supply=1.2

* Supply the block
vdd vdd 0 {supply}

* Drive 0 dBm of LO from 100 Ohm differential
vsource_p source_p 0 sin(0 0.447 2.4g)
vsource_n source_n 0 sin(0 -0.447 2.4g)
rsource_p source_p lo_p 50
rsource_n source_n lo_n 50

* Feed v_locm through the replica's output resistance
vlocm locm_source 0 0.9
rlocm locm_source v_locm 500

* Place the block
xbuffer lo_p lo_n gate_p gate_n v_locm vdd 0 lo_buffer

* Load each gate node with two quad devices
vquad_drain quad_drain 0 0.95
vquad_source quad_source 0 0.37
xquad1 quad_drain gate_p quad_source 0 sg13_lv_nmos w=120u l=0.13u ng=60
xquad2 quad_drain gate_p quad_source 0 sg13_lv_nmos w=120u l=0.13u ng=60
xquad3 quad_drain gate_n quad_source 0 sg13_lv_nmos w=120u l=0.13u ng=60
xquad4 quad_drain gate_n quad_source 0 sg13_lv_nmos w=120u l=0.13u ng=60

.options method=gear reltol=1e-4

.control
* Run 90 ns of settling, 72 LO periods and 1 ns of margin
echo lo_buffer_bench: transient to 121 ns
tran 1p 121n 0 1p
let period = 1/2.4e9
let cycles = 72
let start = 90e-9
let stop = start + cycles*period
echo lo_buffer_bench: measuring from 90 ns over 72 LO periods

* Measure levels and current over whole periods
meas tran supply_avg avg i(vdd) from=$&start to=$&stop
meas tran p_max max v(gate_p) from=$&start to=$&stop
meas tran p_min min v(gate_p) from=$&start to=$&stop
meas tran n_max max v(gate_n) from=$&start to=$&stop
meas tran n_min min v(gate_n) from=$&start to=$&stop
meas tran p_mean avg v(gate_p) from=$&start to=$&stop
meas tran n_mean avg v(gate_n) from=$&start to=$&stop
meas tran locm_mean avg v(v_locm) from=$&start to=$&stop
let first_end = start + 12*period
let last_begin = stop - 12*period
meas tran p_mean_first avg v(gate_p) from=$&start to=$&first_end
meas tran p_mean_last avg v(gate_p) from=$&last_begin to=$&stop

* Set the 10 % and 90 % levels from the extremes
let p_low = p_min + 0.1*(p_max - p_min)
let p_high = p_max - 0.1*(p_max - p_min)
let n_low = n_min + 0.1*(n_max - n_min)
let n_high = n_max - 0.1*(n_max - n_min)

* Sum high times, skews and edges period by period
let high_p = 0
let high_n = 0
let skew_r = 0
let skew_f = 0
let skew_worst = 0
let measurement_errors = 0
let rise_p = 0
let fall_p = 0
let rise_n = 0
let fall_n = 0
let k = 1
while k <= cycles
  let tpr = 0
  meas tran tpr when v(gate_p)=v(v_locm) rise=$&k td=$&start
  let after_pr = tpr + 0.25*period
  let tpf = 0
  meas tran tpf when v(gate_p)=v(v_locm) fall=1 td=$&after_pr
  let tnr = 0
  meas tran tnr when v(gate_n)=v(v_locm) rise=$&k td=$&start
  let after_nr = tnr + 0.25*period
  let tnf = 0
  meas tran tnf when v(gate_n)=v(v_locm) fall=1 td=$&after_nr
  let high_p = high_p + (tpf - tpr)
  let high_n = high_n + (tnf - tnr)
  let measurement_errors = measurement_errors + ((tpf - tpr) lt 0.3*period) + ((tpf - tpr) gt 0.7*period)
  let measurement_errors = measurement_errors + ((tnf - tnr) lt 0.3*period) + ((tnf - tnr) gt 0.7*period)

  * Pair each gate_p crossing with the opposite gate_n crossing
  let before_pr = tpr - 0.25*period
  let before_pf = tpf - 0.25*period
  let tnf_pair = 0
  meas tran tnf_pair when v(gate_n)=v(v_locm) fall=1 td=$&before_pr
  let tnr_pair = 0
  meas tran tnr_pair when v(gate_n)=v(v_locm) rise=1 td=$&before_pf
  let skew_r = skew_r + (tpr - tnf_pair)
  let skew_f = skew_f + (tpf - tnr_pair)
  let skew_worst = max(skew_worst, max(abs(tpr - tnf_pair), abs(tpf - tnr_pair)))
  let measurement_errors = measurement_errors + (abs(tpr - tnf_pair) gt 0.2*period) + (abs(tpf - tnr_pair) gt 0.2*period)

  * Time the 10-90 % edges
  let before_nr = tnr - 0.25*period
  let before_nf = tnf - 0.25*period
  let trp = 0
  meas tran trp trig v(gate_p) val=$&p_low rise=1 td=$&before_pr targ v(gate_p) val=$&p_high rise=1 td=$&before_pr
  let tfp = 0
  meas tran tfp trig v(gate_p) val=$&p_high fall=1 td=$&before_pf targ v(gate_p) val=$&p_low fall=1 td=$&before_pf
  let trn = 0
  meas tran trn trig v(gate_n) val=$&n_low rise=1 td=$&before_nr targ v(gate_n) val=$&n_high rise=1 td=$&before_nr
  let tfn = 0
  meas tran tfn trig v(gate_n) val=$&n_high fall=1 td=$&before_nf targ v(gate_n) val=$&n_low fall=1 td=$&before_nf
  let rise_p = rise_p + trp
  let fall_p = fall_p + tfp
  let rise_n = rise_n + trn
  let fall_n = fall_n + tfn
  let measurement_errors = measurement_errors + (trp le 0) + (tfp le 0) + (trn le 0) + (tfn le 0)
  let k = k + 1
end

* Check the phase of gate_p against lo_p
let lo_rise = 0
let gate_rise = 0
meas tran lo_rise when v(lo_p)=0 rise=1 td=$&start
meas tran gate_rise when v(gate_p)=v(v_locm) rise=1 td=$&lo_rise

* Report the figures
let gate_swing_peak_p_v = (p_max - p_min)/2
let gate_swing_peak_n_v = (n_max - n_min)/2
let gate_offset_p_mv = 1e3*(p_mean - locm_mean)
let gate_offset_n_mv = 1e3*(n_mean - locm_mean)
let gate_drift_p_mv = 1e3*(p_mean_last - p_mean_first)
let duty_p_pct = 100*high_p/(cycles*period)
let duty_n_pct = 100*high_n/(cycles*period)
let skew_rise_p_ps = 1e12*skew_r/cycles
let skew_fall_p_ps = 1e12*skew_f/cycles
let skew_worst_ps = 1e12*skew_worst
let edge_rise_p_ps = 1e12*rise_p/cycles
let edge_fall_p_ps = 1e12*fall_p/cycles
let edge_rise_n_ps = 1e12*rise_n/cycles
let edge_fall_n_ps = 1e12*fall_n/cycles
let supply_current_ma = -1e3*supply_avg
let supply_power_mw = supply_current_ma*v(vdd)[0]
let lo_to_gate_p_delay_ps = 1e12*(gate_rise - lo_rise)
let measurement_errors = measurement_errors + ((gate_rise - lo_rise) le 0)
echo lo_buffer_bench: results
print gate_swing_peak_p_v gate_swing_peak_n_v
print duty_p_pct duty_n_pct
print skew_rise_p_ps skew_fall_p_ps skew_worst_ps
print supply_current_ma supply_power_mw
print edge_rise_p_ps edge_fall_p_ps edge_rise_n_ps edge_fall_n_ps
print gate_offset_p_mv gate_offset_n_mv gate_drift_p_mv
print lo_to_gate_p_delay_ps
print measurement_errors
echo lo_buffer_bench: done
.endc

.end
