* Bias generator

* Every bias comes from ibias through mirrors and replicas, so there is no
* start-up circuit and no second stable state.
.subckt bias ibias vb_rf v_inj v_locm vb_sf vdd vss

* Reference diode, one 1 um finger of the transconductor at its current density (50 uA)
xreference ibias ibias vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Filter vb_rf, 10 kohm with 2 pF keeps reference noise off the gates (20 ns)
xfilter_r ibias vb_rf vss rppd w=0.5u l=19u b=0
xfilter_c vb_rf vss cap_cmim w=36u l=37u

* Copy 50 uA into the PMOS mirror
xcopy mirror ibias vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmirror mirror mirror vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* Follower sink replica, 50 uA into one tenth of a sink
xsource_sf vb_sf mirror vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xreplica_sf vb_sf vb_sf vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* LO common-mode replica, a quad device at the crossing current density on a
* 7.4 kohm level that stands for the transconductor VDS the crossing needs
xsource_lo v_locm mirror vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xreplica_lo v_locm v_locm level vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xlevel level vss vss rppd w=1u l=32u b=0
xdecouple_lo v_locm vss cap_cmim w=26u l=26u

* Injection replica, a quarter of an injector; the sink also takes both gate networks' current
xreplica_inj v_inj v_inj vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xsink_inj v_inj ibias vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xdecouple_inj v_inj vdd cap_cmim w=26u l=26u

* Wire loads, estimated
xwire_rf vb_rf vss cparasitic c=20f
xwire_inj v_inj vss cparasitic c=20f
.ends bias
