* vco4488_core: cross-coupled pair and varactor branch

.subckt vco4488_core TP TN TAIL VTUNE VBVAR VDD VSS

* cross-coupled pair
xpairp TP TN TAIL TAIL sg13_lv_nmos w=150u l=0.13u ng=30
xpairn TN TP TAIL TAIL sg13_lv_nmos w=150u l=0.13u ng=30
xisol TAIL VDD VSS isolbox w=50u l=20u

* fixed tank capacitance
* two plates turned opposite ways keep the bottom-plate load the same on TP and TN
xfixp TP TN cap_cmim w=6.8u l=6.8u
xfixn TN TP cap_cmim w=6.8u l=6.8u

* varactors
xvarp well gatep well well sg13_lv_pmos w=290u l=0.5u ng=58
xvarn well gaten well well sg13_lv_pmos w=290u l=0.5u ng=58

* couplers
xcoupp gatep TP cap_cmim w=50.6u l=50.6u
xcoupn gaten TN cap_cmim w=50.6u l=50.6u

* gate bias
xgatep VBVAR gatep VSS rppd w=2u l=15u
xgaten VBVAR gaten VSS rppd w=2u l=15u

* well feed and return
xtunea VTUNE well VSS rppd w=2u l=15u
xtuneb VTUNE well VSS rppd w=2u l=15u
xreturna well VDD cap_cmim w=50.6u l=50.6u
xreturnb well VDD cap_cmim w=50.6u l=50.6u

* wire loads
xloadtp TP VSS cparasitic c=30f
xloadtn TN VSS cparasitic c=30f
xloadgp gatep VSS cparasitic c=15f
xloadgn gaten VSS cparasitic c=15f

* the well node also carries both varactors' n-well junctions to the substrate,
* about 100 fF, which the device model leaves out
xloadwell well VSS cparasitic c=130f
.ends vco4488_core
