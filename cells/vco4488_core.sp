.subckt vco4488_core TP TN TAIL VTUNE VBVAR VDD VSS

* cross-coupled pair in its own p-well
* the p-well is the tail node, so drain to bulk stays near the tank peak above
* the tail and the drain junctions follow VDD with the tank
xpairp TP TN TAIL TAIL sg13_lv_nmos w=90u l=0.13u ng=18     $ the tail node stays 0.17 v under the drain trough at the ff, wcs, 85 c crossing
xpairn TN TP TAIL TAIL sg13_lv_nmos w=90u l=0.13u ng=18     $ same as xpairp
xisol TAIL VDD VSS isolbox w=50u l=20u                      $ encloses the pair and its dummies

* fixed tank capacitance
* the two plates face opposite ways so TP and TN carry the same bottom-plate load
xfixp TP TN cap_cmim w=3.7u l=3.7u                          $ sets cap 4, vtune 0.6 v at 4488 mhz
xfixn TN TP cap_cmim w=3.7u l=3.7u                          $ same as xfixp

* upper varactor sections
* the gate sits at the midpoint of VTUNE and VBVAR, so the section's C-V step is
* twice as wide and centred near VTUNE 0.95 V; the divider draws (VTUNE - VBVAR) / 6.6 kohm a side
xvarupp well gateup well well sg13_lv_pmos w=240u l=0.5u ng=48 $ with the lower section, 4% margins at the ff, wcs, 85 c crossing
xvarupn well gateun well well sg13_lv_pmos w=240u l=0.5u ng=48 $ same as xvarupp
xcoupup gateup TP cap_cmim w=74.4u l=74.4u                  $ 8.3 pf, 2.5 times the section's largest c
xcoupun gateun TN cap_cmim w=74.4u l=74.4u                  $ same as xcoupup
xtuneup VTUNE gateup VSS rppd w=2u l=24.9u                   $ 3.3 kohm, with xbiasup 1.7 kohm at 14 ns
xbiasup VBVAR gateup VSS rppd w=2u l=24.9u                   $ 3.3 kohm
xtuneun VTUNE gateun VSS rppd w=2u l=24.9u                   $ same as xtuneup
xbiasun VBVAR gateun VSS rppd w=2u l=24.9u                   $ same as xbiasup
xshuntup gateup VSS cap_cmim w=9.5u l=9.5u                  $ 137 ff, divides the ripple as the well's junctions do
xshuntun gateun VSS cap_cmim w=9.5u l=9.5u                  $ same as xshuntup

* lower varactor sections, gate on VSS, step centred near VTUNE 0.35 V
xvarlop well gatelp well well sg13_lv_pmos w=100u l=0.5u ng=20 $ fills the low end of the tuning range
xvarlon well gateln well well sg13_lv_pmos w=100u l=0.5u ng=20 $ same as xvarlop
xcouplp gatelp TP cap_cmim w=48u l=48u                      $ 3.5 pf, 2.5 times the section's largest c
xcoupln gateln TN cap_cmim w=48u l=48u                      $ same as xcouplp
xgatelp VSS gatelp VSS rppd w=2u l=31.8u                     $ 4.2 kohm, 14 ns with xcouplp
xgateln VSS gateln VSS rppd w=2u l=31.8u                     $ same as xgatelp
xshuntlp gatelp VSS cap_cmim w=5.9u l=5.9u                  $ 53 ff, as xshuntup
xshuntln gateln VSS cap_cmim w=5.9u l=5.9u                  $ same as xshuntlp

* well feed and return
* Rt Ct is matched to the gates' 14 ns with 50 ohm of VTUNE source, halfway
* through its allowed range, so 0 and 100 ohm miss by the same share
xtunea VTUNE well VSS rppd w=2u l=36.7u                     $ third of rt, 4.8 kohm
xtuneb VTUNE well VSS rppd w=2u l=36.7u                     $ third of rt
xtunec VTUNE well VSS rppd w=2u l=36.7u                     $ third of rt
xreturna well VDD cap_cmim w=43.4u l=43.4u                  $ third of ct, 2.8 pf
xreturnb well VDD cap_cmim w=43.4u l=43.4u                  $ third of ct
xreturnc well VDD cap_cmim w=43.4u l=43.4u                  $ third of ct

.ends vco4488_core
