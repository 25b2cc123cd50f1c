.subckt vco_cmloop LOP LON LOBIAS NB NC VDD VSS

* replica switching pair, 1/5 of one quad pair
* the quad switch is w=40u l=0.3u ng=20 in its own p-well on the common source, and
* the replica keeps the finger, the well tie and the current density
xrswp rd LOP rs rs sg13_lv_nmos w=8u l=0.3u ng=4           $ 4 of the quad pair's 20 fingers
xrswn rd LON rs rs sg13_lv_nmos w=8u l=0.3u ng=4           $ same as xrswp
xriso rs VDD VSS isolbox w=12u l=6u                        $ encloses the replica pair
xrif VDD rd VSS rppd w=1u l=5.3u b=0                     $ 1/10 of the if load, both drains on it
xrbleed VDD rs VSS rppd w=1u l=23u b=0                   $ 6k, five times the quad bleed resistor
xrgm rgm NB rgms VSS sg13_lv_nmos w=16u l=0.5u ng=4      $ 4 units, 200 uA, 1/5 of one transconductor
xrgmc rs NC rgm VSS sg13_lv_nmos w=16u l=0.5u ng=4         $ cascode, same units
xrgms rgms VDD VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4     $ always-on switch, as in the tail reference

* reference drop, the nominal replica bleed current in a matched resistor
* the units carry the always-on source switch of the tail's reference branch, because
* without it they run 6% above 50 uA and the bleed current follows
xrref VDD rf VSS rppd w=1u l=23u b=0                       $ 6k, matched to xrbleed
xmref fu NB fus VSS sg13_lv_nmos w=8u l=0.5u ng=2         $ 2 units, 100 uA
xmrefc rf NC fu VSS sg13_lv_nmos w=8u l=0.5u ng=2          $ cascode, same units
xmrefs fus VDD VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2      $ always-on switch, as in the tail reference

* ota tail bias
xmbias bu NB VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1         $ 1 unit, 50 uA
xmbiasc pb NC bu VSS sg13_lv_nmos w=4u l=0.5u ng=1         $ cascode, same unit
xmpd pb pb VDD VDD sg13_lv_pmos w=40u l=2u ng=10           $ diode, 20 to 1 onto xmtail

* ota
* pmos inputs in their own n-well, because the switch sources sit at 0.42 V at ss_cold and an nmos pair
* would leave its tail below VSS
xmtail ot pb VDD VDD sg13_lv_pmos w=2u l=2u ng=1               $ 2.5 uA, sets the crossover with xcm
xminp od rs ot ot sg13_lv_pmos w=32u l=2u ng=8                $ weak inversion, 0.4 mV offset sigma for the pair
xminn ctl rf ot ot sg13_lv_pmos w=32u l=2u ng=8               $ same as xminp
xmmd od od VSS VSS sg13_lv_nmos w=4u l=6u ng=1                 $ long, for output resistance and low offset
xmmo ctl od VSS VSS sg13_lv_nmos w=4u l=6u ng=1                $ same as xmmd

* bias node
* the pmos only sets the dc of LOBIAS, and the lo reaches the quad through the buffer's couplers
xmsrc LOBIAS ctl VDD VDD sg13_lv_pmos w=40u l=0.3u ng=10      $ 20 mV from VDD in triode at 55 uA, ss -40 C
xrsink LOBIAS VSS VSS rppd w=0.5u l=38u b=0                  $ 20k, 53 uA at 1.06 V

* miller compensation around xmsrc
xcm LOBIAS ctl cap_cmim w=26u l=26u                          $ 1.0 pF, crossover near 5 MHz with 2.5 uA in the ota

* wire loads
xwrs rs VSS cparasitic c=5f
xwrf rf VSS cparasitic c=5f
xwctl ctl VSS cparasitic c=5f
xwlob LOBIAS VSS cparasitic c=10f

.ends vco_cmloop
