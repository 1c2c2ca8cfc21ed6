* IF buffer

.subckt if_buffer x y if_p if_n vb_sf vdd vss

* Followers, 0.52 mA each at gm/ID 13 into 10 kohm parallel 1 pF
* L = 0.5 um for flicker noise. At 27u/0.13u, with 60u/0.13u sinks, the
* followers and sinks set the IF path's 1/f corner at 721 kHz (the noise
* bench at tt). Four times the length and width bring it to 294 kHz, where
* the injectors take over. The longer device has a lower threshold, so the
* outputs sit near 0.53 V at tt instead of 0.36 V.
xfollow_p vdd x if_p vss sg13_lv_nmos w=108u l=0.5u ng=18 as=22.32p ad=20.52p ps=127.4u pd=114.8u
xfollow_n vdd y if_n vss sg13_lv_nmos w=108u l=0.5u ng=18 as=22.32p ad=20.52p ps=127.4u pd=114.8u

* Sinks, 0.52 mA at tt, 4.5 times the replica in bias with the same length
* VDSAT near 0.13 V, far below the output level. At 0.44 mA the IM3 slope at
* ff_cold_wcs left the iip3 bench's window, so the quadrature version, with
* four followers, keeps 0.24 mW of margin to the power row at this current.
xsink_p if_p vb_sf vss vss sg13_lv_nmos w=216u l=0.5u ng=36 as=42.84p ad=41.04p ps=242.3u pd=229.7u
xsink_n if_n vb_sf vss vss sg13_lv_nmos w=216u l=0.5u ng=36 as=42.84p ad=41.04p ps=242.3u pd=229.7u

* Wire loads, estimated
xwire_p if_p vss cparasitic c=20f
xwire_n if_n vss cparasitic c=20f
.ends if_buffer
