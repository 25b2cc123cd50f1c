.subckt vco_cmloop LOP LON LOBIAS NB NC VDD VSS

* replica switching pair, 1/5 of one quad pair
* the quad switch is w=40u l=0.3u ng=20 in its own p-well on the common source, and
* the replica keeps the finger, the well tie and the current density
xrswp rd LOP rs rs sg13_lv_nmos w=8u l=0.3u ng=4           $ 4 of the quad pair's 20 fingers
xrswn rd LON rs rs sg13_lv_nmos w=8u l=0.3u ng=4           $ same as xrswp
xriso rs VDD VSS isolbox w=12u l=6u                        $ encloses the replica pair
xrif VDD rd VSS rppd w=1u l=5.3u b=0                     $ 1/10 of the if load, both drains on it
xrbleedt VDD rt VSS rppd w=1u l=15.24u b=0              $ upper 4k of 6k, five times the quad bleed resistor
xrbleedb rt rs VSS rppd w=1u l=7.49u b=0                 $ lower 2k, the two parts match one l=23u bar
xrgm rgm NB rgms VSS sg13_lv_nmos w=16u l=0.5u ng=4      $ 4 units, 200 uA, 1/5 of one transconductor
xrgmc rs NC rgm VSS sg13_lv_nmos w=16u l=0.5u ng=4         $ cascode, same units
xrgms rgms VDD VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4     $ always-on switch, as in the tail reference

* reference drop, four times the nominal replica bleed current in a quarter of its resistor
* the quarter is four strips of the replica's exact geometry in parallel, because rppd adds a
* fixed width that leaves a single w=4u line 0.9% above a quarter
* the units carry the always-on source switch of the tail's reference branch, because
* without it they run 6% above 50 uA and the bleed current follows
* the units keep the tail's finger (4u, l=0.5u), because another length moves the mirror
* ratio over corners
xrreft1 VDD ft VSS rppd w=1u l=15.24u b=0                  $ same as xrbleedt, one of four in parallel
xrreft2 VDD ft VSS rppd w=1u l=15.24u b=0                  $ same as xrreft1
xrreft3 VDD ft VSS rppd w=1u l=15.24u b=0                  $ same as xrreft1
xrreft4 VDD ft VSS rppd w=1u l=15.24u b=0                  $ same as xrreft1
xrrefb1 ft rf VSS rppd w=1u l=7.49u b=0                    $ same as xrbleedb, one of four in parallel
xrrefb2 ft rf VSS rppd w=1u l=7.49u b=0                    $ same as xrrefb1
xrrefb3 ft rf VSS rppd w=1u l=7.49u b=0                    $ same as xrrefb1
xrrefb4 ft rf VSS rppd w=1u l=7.49u b=0                    $ same as xrrefb1
xmref fu NB fus VSS sg13_lv_nmos w=32u l=0.5u ng=8        $ 8 units, 400 uA, half the threshold spread of 2
xmrefc rf NC fu VSS sg13_lv_nmos w=32u l=0.5u ng=8         $ cascode, same units
xmrefs fus VDD VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8     $ always-on switch, as in the tail reference

* ota
* nmos inputs on taps 4k down the bleed and reference resistors, about 0.4 V under VDD, let the
* output swing from about 0.45 V to 0.1 V under VDD, because the pmos below needs a low gate in
* triode at ss -40 C and a high one at ff 85 C
xmtail ot NB VSS VSS sg13_lv_nmos w=1u l=2.9u ng=1            $ about 4.4 uA, sets the crossover with xcm
xminp od rt ot VSS sg13_lv_nmos w=32u l=2u ng=8               $ weak inversion, low offset
xminn ctl ft ot VSS sg13_lv_nmos w=32u l=2u ng=8              $ same as xminp
xmmd od od VDD VDD sg13_lv_pmos w=32u l=2u ng=8                $ weak inversion, so od stays 0.3 V above the input sources
xmmo ctl od VDD VDD sg13_lv_pmos w=32u l=2u ng=8                $ same as xmmd

* bias node
* the pmos only sets the dc of LOBIAS, and the lo reaches the quad through the buffer's couplers
xmsrc LOBIAS ctl VDD VDD sg13_lv_pmos w=288u l=0.2u ng=72      $ within 25 mV of VDD in triode at 60 uA, ss, bcs, -40 C
xrsink LOBIAS VSS VSS rppd w=0.5u l=38u b=0                  $ 20k, 53 uA at 1.06 V

* miller compensation around xmsrc
xcm ctl LOBIAS cap_cmim w=26u l=26u                          $ 1.0 pF, crossover 3 to 6 MHz with 4.4 uA in the ota, bottom plate on LOBIAS

.ends vco_cmloop
