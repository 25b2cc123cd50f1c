.subckt vco_buffer TP TN LOP LON VBBUF PCTL NB NC VDD VSS

* tank coupling and gate bias
xccp gp TP cap_cmim w=20u l=20u                       $ 0.6 pF, bottom plate on the tank
xccn gn TN cap_cmim w=20u l=20u                            $ same as xccp
xrbp VBBUF gp VSS rppd w=0.5u l=38u b=0                $ 20k, corner near 20 MHz
xrbn VBBUF gn VSS rppd w=0.5u l=38u b=0                    $ same as xrbp

* input pair
xmp LON gp cs VSS sg13_lv_nmos w=64u l=0.2u ng=32          $ l=0.2u for a lower vth than minimum length
xmn LOP gn cs VSS sg13_lv_nmos w=64u l=0.2u ng=32          $ same as xmp

* loads
xrlp VDD LOP VSS rppd w=2u l=3u b=0                    $ 400 ohm
xrln VDD LON VSS rppd w=2u l=3u b=0                        $ same as xrlp
xmlp LOP PCTL VDD VDD sg13_lv_pmos w=40u l=0.13u ng=20     $ wide, so it stays saturated 0.2 V under VDD
xmln LON PCTL VDD VDD sg13_lv_pmos w=40u l=0.13u ng=20     $ same as xmlp

* tail, 40 units
* no cascode here, because the pair sources sit near 0.18 V at ss_cold with the gates on VBBUF
xmt cs NB VSS VSS sg13_lv_nmos w=160u l=0.5u ng=40         $ 40 units, about 2.4 mA, gain 1.0 into the quad

* wire loads
xwgp gp VSS cparasitic c=5f
xwgn gn VSS cparasitic c=5f
xwcs cs VSS cparasitic c=10f
xwlp LOP VSS cparasitic c=8f
xwln LON VSS cparasitic c=8f

.ends vco_buffer
