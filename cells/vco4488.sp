.subckt vco4488 VDD VSS VTUNE EN CAP2 CAP1 CAP0 TAIL3 TAIL2 TAIL1 TAIL0 IREF VBVAR VBSW VBBUF LOP LON

* tank
xind TP TN VDD VSS vco4488_ind
xcore TP TN TAILN VTUNE VBVAR VBSW VDD VSS vco4488_core
xbank TP TN CAP2 CAP1 CAP0 VBSW VSS vco4488_bank
xtail TAILN EN TAIL3 TAIL2 TAIL1 TAIL0 IREF NB NC VDD VSS vco_tail

* lo path
xbuf TP TN LOP LON LOBIAS VBBUF NB VDD VSS vco_buffer
xcm LOP LON LOBIAS NB NC VDD VSS vco_cmloop

* wire loads between blocks
xwtp TP VSS cparasitic c=15f                    $ core to bank and buffer taps
xwtn TN VSS cparasitic c=15f
xwtail TAILN VSS cparasitic c=20f
xwlop LOP VSS cparasitic c=10f                  $ buffer to replica
xwlon LON VSS cparasitic c=10f
xwlob LOBIAS VSS cparasitic c=10f                 $ loop to the buffer's bias resistors
.ends vco4488
