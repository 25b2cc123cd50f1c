* one unit, one capacitor and one switch a side
* each switch goes to VSS rather than across to the other side, because the off
* drains sit at VBSW (about 0.9 V) and a floating switch between them would get
* only vdd - VBSW of gate drive. A switch to VSS pulls its own drain to ground.
.subckt vco4488_bank_unit TP TN CAP VBSW VSS
xcapp TP drainp cap_cmim w=10.4u l=10.4u                   $ 2% lsb with the off switch in series
xcapn TN drainn cap_cmim w=10.4u l=10.4u                   $ same as xcapp
xswp drainp CAP VSS VSS sg13_lv_nmos w=180u l=0.13u ng=36  $ q 40 at ss_hot
xswn drainn CAP VSS VSS sg13_lv_nmos w=180u l=0.13u ng=36  $ same as xswp
xbiasp VBSW drainp VSS rppd w=0.5u l=120u                  $ 61 kohm, over 50 kohm at bcs
xbiasn VBSW drainn VSS rppd w=0.5u l=120u                  $ same as xbiasp
.ends vco4488_bank_unit

.subckt vco4488_bank TP TN CAP2 CAP1 CAP0 VBSW VSS

* bit 0
xbit0 TP TN CAP0 VBSW VSS vco4488_bank_unit

* bit 1
xbit1a TP TN CAP1 VBSW VSS vco4488_bank_unit
xbit1b TP TN CAP1 VBSW VSS vco4488_bank_unit

* bit 2
xbit2a TP TN CAP2 VBSW VSS vco4488_bank_unit
xbit2b TP TN CAP2 VBSW VSS vco4488_bank_unit
xbit2c TP TN CAP2 VBSW VSS vco4488_bank_unit
xbit2d TP TN CAP2 VBSW VSS vco4488_bank_unit

.ends vco4488_bank
