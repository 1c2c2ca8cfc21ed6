* IF buffer

.subckt if_buffer x y if_p if_n vb_sf vdd vss

* Followers, 0.5 mA each at gm/ID 10 into 10 kohm parallel 1 pF
xfollow_p vdd x if_p vss sg13_lv_nmos w=27u l=0.13u ng=9 as=5.58p ad=5.58p ps=33.72u pd=33.72u
xfollow_n vdd y if_n vss sg13_lv_nmos w=27u l=0.13u ng=9 as=5.58p ad=5.58p ps=33.72u pd=33.72u

* Sinks, 0.5 mA at gm/ID 12 so VDSAT stays near 0.13 V below the 0.3 V output
xsink_p if_p vb_sf vss vss sg13_lv_nmos w=60u l=0.13u ng=20 as=12.3p ad=11.4p ps=74.2u pd=67.6u
xsink_n if_n vb_sf vss vss sg13_lv_nmos w=60u l=0.13u ng=20 as=12.3p ad=11.4p ps=74.2u pd=67.6u

* Wire loads, estimated
xwire_p if_p vss cparasitic c=20f
xwire_n if_n vss cparasitic c=20f
.ends if_buffer
