.subckt vco_cmloop LOP LON PCTL NB NC VDD VSS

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
xmpd pb pb VDD VDD sg13_lv_pmos w=32u l=2u ng=8            $ diode of the ota tail, 1:1 with xmtail

* ota
* pmos inputs in their own n-well, because the switch sources sit at 0.42 V at ss_cold and an nmos pair
* would leave its tail below VSS
xmtail ot pb VDD VDD sg13_lv_pmos w=32u l=2u ng=8              $ 1:1 with the bias diode
xminp od rs ot ot sg13_lv_pmos w=32u l=2u ng=8                $ weak inversion, 0.4 mV offset sigma for the pair
xminn PCTL rf ot ot sg13_lv_pmos w=32u l=2u ng=8           $ same as xminp
xmmd od od VSS VSS sg13_lv_nmos w=4u l=6u ng=1                 $ long, for output resistance and low offset
xmmo PCTL od VSS VSS sg13_lv_nmos w=4u l=6u ng=1           $ same as xmmd

* dominant pole on the load gates, returned to VDD so the loads see no supply ripple
xcc PCTL VDD cap_cmim w=32u l=32u                        $ 1.5 pF

* wire loads
xwrs rs VSS cparasitic c=5f
xwrf rf VSS cparasitic c=5f
xwpctl PCTL VSS cparasitic c=10f

.ends vco_cmloop
