* IF buffer

.subckt if_buffer x y if_p if_n vb_sf vdd vss

* Followers, 0.42 mA each at gm/ID 18 into 10 kohm parallel 1 pF
* L 0.5 um for its threshold, 0.29 V against 0.45 V at 0.13 um, which lifts
* the outputs to 0.5 V at the slow cold corner, so the sinks stay saturated
* up to compression. The 108 um2 of gate keeps the followers' flicker noise
* below a tenth of the IF path's at 100 kHz.
xfollow_p vdd x if_p vss sg13_lv_nmos w=216u l=0.5u ng=24 as=43.74p ad=41.04p ps=243.7u pd=225.1u
xfollow_n vdd y if_n vss sg13_lv_nmos w=216u l=0.5u ng=24 as=43.74p ad=41.04p ps=243.7u pd=225.1u

* Sinks, 0.42 mA at gm/ID 14 (VDSAT 0.15 V), ten thirds of the replica in bias
* L 1 um keeps the sinks' gm below the followers', so their flicker noise
* reaches the output scaled down, and matches them to the replica.
xsink_p if_p vb_sf vss vss sg13_lv_nmos w=144u l=1.0u ng=20 as=29.52p ad=27.36p ps=166.6u pd=151.6u
xsink_n if_n vb_sf vss vss sg13_lv_nmos w=144u l=1.0u ng=20 as=29.52p ad=27.36p ps=166.6u pd=151.6u

* Wire loads, estimated
xwire_p if_p vss cparasitic c=20f
xwire_n if_n vss cparasitic c=20f
.ends if_buffer
