.subckt vco_buffer TP TN LOP LON LOBIAS VBBUF NB VDD VSS

* tank coupling and gate bias
xccp gp TP cap_cmim w=28u l=28u                       $ 1.18 pF, 0.87 of the tank swing onto the gate, bottom plate on the tank
xccn gn TN cap_cmim w=28u l=28u                            $ same as xccp
xrbp gb gp VSS rppd w=0.5u l=38u b=0                   $ 20k, corner near 7 MHz
xrbn gb gn VSS rppd w=0.5u l=38u b=0                       $ same as xrbp

* gate bias level
* the gates sit a fixed drop under VDD, so the pair's gate to drain voltage, and with it
* the share of each cycle that the pair spends in triode, no longer follows the supply
* xrbot keeps about a seventh of the level on VBBUF, which cancels the rise of the tail
* current with VDD, and sinks 3 uA at tt and 8 uA at ff_cold into that pin
* the drop keeps the pair's gate to bulk at 1.42 V, 80 mV under the 1.5 V device limit, at
* ss, bcs, -40 C, 1.32 V, where the tank swings most
xrtop VDD gb VSS rppd w=1u l=16u b=0                  $ 4.2k, 0.32 V under VDD at tt with xmsink
xrbot gb VBBUF VSS rppd w=1u l=100u b=0               $ 26k, level moves 0.83 V per volt of VDD
xmsink gb NB VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1    $ one tail unit, near 75 uA at its high drain voltage

* input pair
xmp dn gp cs VSS sg13_lv_nmos w=96u l=0.2u ng=48          $ l=0.2u for a lower vth than minimum length, wide for gm/I
xmn dp gn cs VSS sg13_lv_nmos w=96u l=0.2u ng=48          $ same as xmp

* loads
xrlp VDD dp VSS rppd w=2u l=2.1u b=0                  $ 310 ohm, 0.53 V drop, so the pair keeps 0.26 V at ff 85 C 1.08 V
xrln VDD dn VSS rppd w=2u l=2.1u b=0                      $ same as xrlp

* tail, 56 units
xmt cs NB VSS VSS sg13_lv_nmos w=224u l=0.5u ng=56         $ 56 units, about 3.6 mA at tt, gain 1.3 at ss_hot

* couplers to the quad's gates
xcop LOP dp cap_cmim w=27u l=27u                      $ 1.09 pF, 7.5 times the 146 fF gate load, bottom plate on the drain
xcon LON dn cap_cmim w=27u l=27u                          $ same as xcop

* quad gate bias from the loop
xrgp LOBIAS LOP VSS rppd w=1u l=7.5u b=0              $ 2.0k, corner with the coupler near 65 MHz
xrgn LOBIAS LON VSS rppd w=1u l=7.5u b=0                  $ same as xrgp

.ends vco_buffer
