.subckt vco4488_core TP TN TAIL VTUNE VBVAR VDD VSS

* cross-coupled pair in its own p-well
* the p-well is the tail node, so drain to bulk stays near the tank peak above
* the tail and the drain junctions follow VDD with the tank
xpairp TP TN TAIL TAIL sg13_lv_nmos w=150u l=0.13u ng=30    $ gm/id 12 at 1.8 ma, 5 um fingers
xpairn TN TP TAIL TAIL sg13_lv_nmos w=150u l=0.13u ng=30    $ same as xpairp
xisol TAIL VDD VSS isolbox w=50u l=20u                      $ encloses the pair and its dummies

* fixed tank capacitance
* the two plates face opposite ways so TP and TN carry the same bottom-plate load
xfixp TP TN cap_cmim w=6.0u l=6.0u                          $ sets cap 4, vtune 0.6 v at 4488 mhz
xfixn TN TP cap_cmim w=6.0u l=6.0u                          $ same as xfixp

* varactors, gate on the coupler and well on the shared node
xvarp well gatep well well sg13_lv_pmos w=290u l=0.5u ng=58 $ 12% span for one code
xvarn well gaten well well sg13_lv_pmos w=290u l=0.5u ng=58 $ same as xvarp

* couplers, bottom plate on the tank
xcoupp gatep TP cap_cmim w=50.6u l=50.6u                    $ 4 pf
xcoupn gaten TN cap_cmim w=50.6u l=50.6u                    $ 4 pf

* gate bias
xgatep VBVAR gatep VSS rppd w=2u l=15u                      $ 2 kohm, gate pole near 20 mhz
xgaten VBVAR gaten VSS rppd w=2u l=15u                      $ 2 kohm

* well feed and return
* Rt and Ct are two copies of Rg and Cc in parallel, so Rt Ct equals Rg Cc and
* stays equal once the 100 ohm sources are added (VBVAR's is shared by two gates)
xtunea VTUNE well VSS rppd w=2u l=15u                       $ half of rt, copy of the gate resistor
xtuneb VTUNE well VSS rppd w=2u l=15u                       $ half of rt
xreturna well VDD cap_cmim w=50.6u l=50.6u                  $ half of ct, copy of the coupler
xreturnb well VDD cap_cmim w=50.6u l=50.6u                  $ half of ct

* wire loads
xloadtp TP VSS cparasitic c=30f
xloadtn TN VSS cparasitic c=30f
xloadgp gatep VSS cparasitic c=15f
xloadgn gaten VSS cparasitic c=15f

* the well node also carries both varactors' n-well junctions to the substrate,
* about 100 fF, which the device model leaves out
xloadwell well VSS cparasitic c=130f

.ends vco4488_core
