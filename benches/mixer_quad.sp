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

* transconductors, rf input not driven
xgmp srcp gmbias VSS VSS sg13_lv_nmos w=40u l=0.5u ng=8   $ 1.0 mA, vdsat near 0.15 V
xgmn srcn gmbias VSS VSS sg13_lv_nmos w=40u l=0.5u ng=8    $ same as xgmp

* bench mirror
* its reference finger sits at the transconductors' own drain voltage, so the two carry
* 1.0 mA at every corner; a diode-connected finger at its gate voltage gave them 1.13 mA
* at ff_cold through channel-length modulation, which a mixer biased for 1.0 mA would not
bgmd gmdrive VSS v=0.5*(v(srcp)+v(srcn))                       $ ideal copy of their mean drain voltage
vgmsense gmdrive gmd 0                                         $ reads the reference finger's current
xgmref gmd gmbias VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1      $ one 5u finger of the 40u ng=8 devices, 1:8
hgmerr gmerr VSS vgmsense 1e4                                  $ 1.25 V at 125 uA
vgmset gmset VSS 1.25                                          $ 125 uA through hgmerr
bgmbias gmraw VSS v=max(0.1, min(1.0, 1e3*(v(gmset) - v(gmerr))))  $ gain 1e3 sets the finger within 0.1 %, clamped so the operating point cannot settle below ground
rgmf gmraw gmbias 16k                                          $ one pole at 10 kHz, loop crossover near 0.1 GHz
cgmf gmbias VSS 1n                                             $ with rgmf, the 10 kHz pole

* gate and source wiring
xwlop LOP VSS cparasitic c=15f
xwlon LON VSS cparasitic c=15f
xwsrcp srcp VSS cparasitic c=10f
xwsrcn srcn VSS cparasitic c=10f

.ends mixer_quad
