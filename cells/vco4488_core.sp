.subckt vco4488_core TP TN TAIL VTUNE VBVAR VBSW VDD VSS

* cross-coupled pair in its own p-well
* the p-well is the tail node, so drain to bulk stays near the tank peak above
* the tail and the drain junctions follow VDD with the tank
xpairp TP TN TAIL TAIL sg13_lv_nmos w=90u l=0.13u ng=18     $ the tail node stays 0.17 v under the drain trough at the ff, wcs, 85 c crossing
xpairn TN TP TAIL TAIL sg13_lv_nmos w=90u l=0.13u ng=18     $ same as xpairp
xisol TAIL VDD VSS isolbox w=50u l=20u                      $ encloses the pair and its dummies

* fixed tank capacitance
* the two plates face opposite ways so TP and TN carry the same bottom-plate load
xfixp TP TN cap_cmim w=4.7u l=4.7u                          $ sets cap 4, vtune 0.6 v at 4488 mhz
xfixn TN TP cap_cmim w=4.7u l=4.7u                          $ same as xfixp

* varactor sections
* each section's gate sits on a fixed reference, so its C-V step is placed at
* VTUNE 0.35 V (gate on VSS), 0.6 V (VBVAR) or 0.9 V (a 0.55 V tap between VBSW
* and VBVAR); every gate has Rg Cc near the well's 14 ns, and its shunt and Rg
* are trimmed so that 0 and 100 ohm of VTUNE source leave the same ripple across it
xvarlop well gatelp well well sg13_lv_pmos w=120u l=0.5u ng=24 $ low end of the tuning range, 4% margins at the ff, wcs, 85 c crossing
xvarlon well gateln well well sg13_lv_pmos w=120u l=0.5u ng=24 $ same as xvarlop
xcouplp TP gatelp cap_cmim w=52.6u l=52.6u                  $ 4.15 pf, 2.5 times the section's largest c
xcoupln TN gateln cap_cmim w=52.6u l=52.6u                  $ same as xcouplp
xgatelp VSS gatelp VSS rppd w=2u l=25.7u                     $ 3.36 kohm, 14 ns with xcouplp
xgateln VSS gateln VSS rppd w=2u l=25.7u                     $ same as xgatelp
xshuntlp gatelp VSS cap_cmim w=5.6u l=5.6u                  $ 48 ff, with xcouplp's 16 ff bottom plate balances the 25 mhz ripple against the well
xshuntln gateln VSS cap_cmim w=5.6u l=5.6u                  $ same as xshuntlp

xvarmip well gatemp well well sg13_lv_pmos w=20u l=0.5u ng=4   $ fills the dip between the outer steps at mid-tune
xvarmin well gatemn well well sg13_lv_pmos w=20u l=0.5u ng=4   $ same as xvarmip
xcoupmp TP gatemp cap_cmim w=25u l=25u                      $ 0.94 pf, larger than 2.5 times the section's c in place of a shunt
xcoupmn TN gatemn cap_cmim w=25u l=25u                      $ same as xcoupmp
xgatemp VBVAR gatemp VSS rppd w=2u l=109.1u                 $ 14.2 kohm, 13 ns with xcoupmp
xgatemn VBVAR gatemn VSS rppd w=2u l=109.1u                 $ same as xgatemp

* the tap draws 0.65 V / 13 kohm from VBSW into VBVAR, 100 uA for both sides
xvarupp well gateup well well sg13_lv_pmos w=120u l=0.5u ng=24 $ high end of the tuning range
xvarupn well gateun well well sg13_lv_pmos w=120u l=0.5u ng=24 $ same as xvarupp
xcoupup TP gateup cap_cmim w=52.6u l=52.6u                  $ as xcouplp
xcoupun TN gateun cap_cmim w=52.6u l=52.6u                  $ same as xcoupup
xtapup VBSW gateup VSS rppd w=2u l=53.7u                     $ 7 kohm, with xbiasup 0.55 v and 3.23 kohm
xbiasup VBVAR gateup VSS rppd w=2u l=46u                     $ 6 kohm
xtapun VBSW gateun VSS rppd w=2u l=53.7u                     $ same as xtapup
xbiasun VBVAR gateun VSS rppd w=2u l=46u                     $ same as xbiasup
xshuntup gateup VSS cap_cmim w=5.14u l=5.14u                $ 40 ff, as xshuntlp
xshuntun gateun VSS cap_cmim w=5.14u l=5.14u                $ same as xshuntup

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
