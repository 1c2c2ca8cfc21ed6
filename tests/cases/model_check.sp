model check: conversion, all-pass phase and leakage DC

* Model with a hard switch, a linear node and an ideal follower, and in the
* last case a node of fifth order
ndut rf_p rf_n lo_p lo_n if_p if_n 0 mixer_card
.model mixer_card mixer r_in=1e9 c_in=0 r_lo=1e9 c_lo=0 g_c=6m v_3=100 v_sw=0.01
+ theta_deg={theta} f_lo=2.4g r_eff=1k c_if=0 v_lim=100 a_sf=1 r_out=1 v_if_dc=0.4
+ theta_rf_deg={theta_rf} v_5={v_5}
rload if_p if_n 10k
cload if_p if_n 1p

* LO at 2.40 GHz, 0 dBm available from 100 ohm, or held at DC
.param lo_dc=0 lo_ac=0.4472
vlo_p lo_source_p 0 sin({lo_dc} {lo_ac} 2.4g)
vlo_n lo_source_n 0 sin({-lo_dc} {-lo_ac} 2.4g)
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50

* Wanted tone at 2.42 GHz, or 20 MHz with the LO held, and leakage at
* 2.40 GHz lagging the LO by lag degrees
.param theta=60 theta_rf=0 v_5=1e6 wanted=14.142m wanted_frequency=2.42g leak=0 lag=0
vwanted_p rf_source_p leak_p sin(0 {wanted} {wanted_frequency})
vleak_p leak_p 0 sin(0 {leak} 2.4g 0 0 {-lag})
vwanted_n rf_source_n leak_n sin(0 {-wanted} {wanted_frequency})
vleak_n leak_n 0 sin(0 {-leak} 2.4g 0 0 {-lag})
rrf_p rf_source_p rf_p 50
rrf_n rf_source_n rf_n 50

.control
pre_osdi mixer.osdi

* Measure the 20 MHz line and the DC of each case over 60 to 110 ns
foreach case 1 2 3 4 5 6 7 8
  if $case = 1
    alterparam theta = 60
    alterparam wanted = 14.142m
    alterparam leak = 0
  end
  if $case = 2
    alterparam wanted = 0
    alterparam leak = 31.623m
    alterparam lag = 0
  end
  if $case = 3
    alterparam lag = 90
  end
  if $case = 4
    alterparam theta = 30
  end
  if $case = 5
    alterparam theta = 240
  end
  if $case = 6
    alterparam theta = 60
    alterparam theta_rf = 20
    alterparam lag = 0
  end
  if $case = 7
    alterparam lag = 90
  end
  if $case = 8
    alterparam theta_rf = 0
    alterparam leak = 0
    alterparam lo_dc = 0.4472
    alterparam lo_ac = 0
    alterparam wanted = 0.1
    alterparam wanted_frequency = 20meg
    alterparam v_5 = 0.6
  end
  reset
  tran 5p 110n 0 5p
  linearize v(if_p) v(if_n)
  let window = v(if_p)[12000,21999] - v(if_n)[12000,21999]
  let moment = time[12000,21999]
  let in_phase = 2 * mean(window * cos(2 * pi * 20e6 * moment))
  let quadrature = 2 * mean(window * sin(2 * pi * 20e6 * moment))
  let line = sqrt(in_phase * in_phase + quadrature * quadrature)
  let offset = mean(window)
  echo "line_$case = $&line"
  echo "offset_$case = $&offset"
  destroy $curplot
end
.endc
.end
