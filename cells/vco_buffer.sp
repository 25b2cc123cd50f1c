.subckt vco_buffer TP TN LOP LON LOBIAS VBBUF NB VDD VSS

* tank coupling and gate bias
xccp gp TP cap_cmim w=28u l=28u                       $ 1.18 pF, 0.87 of the tank swing onto the gate, bottom plate on the tank
xccn gn TN cap_cmim w=28u l=28u                            $ same as xccp
xrbp VBBUF gp VSS rppd w=0.5u l=38u b=0                $ 20k, corner near 7 MHz
xrbn VBBUF gn VSS rppd w=0.5u l=38u b=0                    $ same as xrbp

* input pair
xmp dn gp cs VSS sg13_lv_nmos w=96u l=0.2u ng=48          $ l=0.2u for a lower vth than minimum length, wide for gm/I
xmn dp gn cs VSS sg13_lv_nmos w=96u l=0.2u ng=48          $ same as xmp

* loads
xrlp VDD dp VSS rppd w=2u l=1.8u b=0                  $ 270 ohm, 0.45 V drop, so the pair keeps 0.28 V at ff 85 C 1.08 V
xrln VDD dn VSS rppd w=2u l=1.8u b=0                      $ same as xrlp

* tail, 56 units
* no cascode here, because the pair sources sit near 0.18 V at ss_cold with the gates on VBBUF
xmt cs NB VSS VSS sg13_lv_nmos w=224u l=0.5u ng=56         $ 56 units, about 3.2 mA, gain 1.2 at ss_hot

* couplers to the quad's gates
xcop LOP dp cap_cmim w=27u l=27u                      $ 1.09 pF, 7.5 times the 146 fF gate load, bottom plate on the drain
xcon LON dn cap_cmim w=27u l=27u                          $ same as xcop

* quad gate bias from the loop
xrgp LOBIAS LOP VSS rppd w=1u l=7.5u b=0              $ 2.0k, corner with the coupler near 65 MHz
xrgn LOBIAS LON VSS rppd w=1u l=7.5u b=0                  $ same as xrgp

.ends vco_buffer
