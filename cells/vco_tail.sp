.subckt vco_tail TAIL EN TAIL3 TAIL2 TAIL1 TAIL0 IREF NB NC VDD VSS

* reference branch
* IREF enters at the cascode gate, and the drop across rb puts the mirror gate below it, so
* the reference device runs at the same drain voltage as every output unit
xrb IREF NB VSS rppd w=1u l=12u b=0                  $ 3.1k, 0.16 V at 50 uA puts the unit vds near 0.15 V
xmcr NB IREF xr VSS sg13_lv_nmos w=4u l=0.5u ng=1    $ unit cascode
xmr xr NB sr VSS sg13_lv_nmos w=4u l=0.5u ng=1       $ unit mirror device, 50 uA near vgs 0.48 V at tt
xmsr sr VDD VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1   $ always-on copy of the code switches, same drop in every branch
xcnb NB VSS cap_cmim w=30u l=30u                      $ 1.35 pF, holds the mirror gates against coupling from the tail
xcnc IREF VSS cap_cmim w=30u l=30u                    $ 1.35 pF on the cascode gates

* cascode bias for the other blocks, filtered so their kickback stays off the reference
xrnc IREF NC VSS rppd w=1u l=40u b=0                  $ 10k, no dc current
xcnf NC VSS cap_cmim w=25u l=25u                      $ 0.94 pF, pole near 17 MHz

* gate line filter
* the output units take their gate from a 16 khz low-pass, so the reference branch's noise,
* mirrored 1 to 72, stays off the tail current at the phase-noise offset; the mirror
* stays biased with EN low, so the filter never delays start-up
xrfilt NB NF VSS rppd w=0.5u l=960u b=0                $ 500k, 1.4 nV/rtHz at 1 MHz into xcfilt
xcfilta NF VSS cap_cmim w=66.4u l=66.4u                $ third of 20 pF, the kit allows 5625 um2 a device
xcfiltb NF VSS cap_cmim w=66.4u l=66.4u                $ third of 20 pF
xcfiltc NF VSS cap_cmim w=66.4u l=66.4u                $ third of 20 pF

* base units, always on
xmb0 yb NF sb VSS sg13_lv_nmos w=192u l=0.5u ng=48    $ 48 units, 2.4 mA, 0.67 of code 8
xmbc y IREF yb VSS sg13_lv_nmos w=192u l=0.5u ng=48        $ unit cascodes, one a mirror unit
xmbs sb VDD VSS VSS sg13_lv_nmos w=192u l=0.13u ng=48      $ always-on switches, same drop as xmsr

* binary units, 3 units (150 uA) a step
xm0 y0 NF s0 VSS sg13_lv_nmos w=12u l=0.5u ng=3            $ bit 0, 3 units
xm0c y IREF y0 VSS sg13_lv_nmos w=12u l=0.5u ng=3          $ unit cascodes
xm0s s0 TAIL0 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=3      $ code switch, unit density
xm1 y1 NF s1 VSS sg13_lv_nmos w=24u l=0.5u ng=6            $ bit 1, 6 units
xm1c y IREF y1 VSS sg13_lv_nmos w=24u l=0.5u ng=6          $ unit cascodes
xm1s s1 TAIL1 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6      $ code switch, unit density
xm2 y2 NF s2 VSS sg13_lv_nmos w=48u l=0.5u ng=12           $ bit 2, 12 units
xm2c y IREF y2 VSS sg13_lv_nmos w=48u l=0.5u ng=12         $ unit cascodes
xm2s s2 TAIL2 VSS VSS sg13_lv_nmos w=48u l=0.13u ng=12     $ code switch, unit density
xm3 y3 NF s3 VSS sg13_lv_nmos w=96u l=0.5u ng=24           $ bit 3, 24 units
xm3c y IREF y3 VSS sg13_lv_nmos w=96u l=0.5u ng=24         $ unit cascodes
xm3s s3 TAIL3 VSS VSS sg13_lv_nmos w=96u l=0.13u ng=24     $ code switch, unit density

* enable steering
* the mirror keeps running with EN low and its current goes to VDD, so the pair gets its
* current within the inverters' delay of the EN edge
xmon TAIL enb_n y VSS sg13_lv_nmos w=320u l=0.13u ng=64     $ 67 mV at ss, 85 c, which keeps the cascodes saturated
xmoff VDD enb y VSS sg13_lv_nmos w=80u l=0.13u ng=16        $ dump path only needs to keep y up

* enable inverters
xip1 enb EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2         $ first stage, drives only the second inverter
xin1 enb EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1         $ half the pmos width
xip2 enb_n enb VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4      $ drives 0.6 pF of steering gate in tens of ps
xin2 enb_n enb VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2      $ half the pmos width
.ends vco_tail
