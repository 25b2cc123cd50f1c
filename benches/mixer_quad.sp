* the bleed currents read as i(v.xload.vbleedp) and i(v.xload.vbleedn) when the
* instance is xload, positive from VDDQ into the switch sources
.subckt mixer_quad LOP LON VDDQ VSS

* switching quad
* each pair sits in its own isolated p-well tied to its common source, because with
* the p-well on VSS the body effect puts the gates above VDD at ss_cold
* the replica pair in vco_cmloop uses 4 of these 20 fingers, 1/5 scale
xswpp ifp LOP srcp srcp sg13_lv_nmos w=40u l=0.3u ng=20    $ 0.25 mA a switch, weak inversion for the lowest vgs
xswpn ifn LON srcp srcp sg13_lv_nmos w=40u l=0.3u ng=20    $ same as xswpp
xswnp ifp LON srcn srcn sg13_lv_nmos w=40u l=0.3u ng=20    $ same as xswpp
xswnn ifn LOP srcn srcn sg13_lv_nmos w=40u l=0.3u ng=20    $ same as xswpp
xisop srcp VDDQ VSS isolbox w=30u l=12u                    $ encloses one switching pair
xison srcn VDDQ VSS isolbox w=30u l=12u                    $ same as xisop

* if loads
xrifp VDDQ ifp VSS rppd w=4u l=4u b=0                     $ 0.15 V at 0.5 mA
xrifn VDDQ ifn VSS rppd w=4u l=4u b=0                      $ same as xrifp

* bleed resistors
vbleedp VDDQ bleedp 0
vbleedn VDDQ bleedn 0
xrbleedp bleedp srcp VSS rppd w=1u l=23u b=0 m=5          $ five replica resistors in parallel, 1.2k
xrbleedn bleedn srcn VSS rppd w=1u l=23u b=0 m=5           $ same as xrbleedp

* transconductors, rf inputs not driven
xgmp srcp gmgp gmsp VSS sg13_lv_nmos w=40u l=0.5u ng=8    $ 1.0 mA, vdsat near 0.15 V
xgmn srcn gmgn gmsn VSS sg13_lv_nmos w=40u l=0.5u ng=8    $ same as xgmp
vgmp gmsp VSS 0
vgmn gmsn VSS 0

* bias mirror
* a plain diode-connected finger, as a mixer biased from a reference current would have; its
* drain sits at its own gate voltage while the transconductors sit at the switch sources, so
* channel-length modulation moves their current over corners (about +8 % at ff_cold, -5 % at ss_hot)
iqref VSS qref 125u                                            $ bench reference current, 1.0 mA a side over 1:8
rqref qref VSS 1meg                                            $ its source impedance, as on IREF
xgmref qref qref VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1         $ one finger of xgmp, a mismatch draw of its own
xrgmp qref gmgp VSS rppd w=0.5u l=19u b=0                    $ 10k bias feed of the rf input
xrgmn qref gmgn VSS rppd w=0.5u l=19u b=0                    $ same as xrgmp
xcgmp gmgp VSS cap_cmim w=26u l=26u                            $ 1.0 pF, the rf input's ac ground
xcgmn gmgn VSS cap_cmim w=26u l=26u                            $ same as xcgmp

* gate and source wiring
xwlop LOP VSS cparasitic c=15f
xwlon LON VSS cparasitic c=15f
xwsrcp srcp VSS cparasitic c=10f
xwsrcn srcn VSS cparasitic c=10f

.ends mixer_quad
