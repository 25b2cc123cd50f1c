=====================================
vco4488: 4488 MHz LC oscillator macro
=====================================

Design
======

vco4488 is the band-3 local oscillator of a multiband OFDM UWB receiver in IHP SG13G2. It runs from the 1.2 V supply that it shares with the baseband logic, so it is built for low frequency pushing and low supply-ripple sidebands. A cross-coupled sg13_lv_nmos pair in an isolated p-well drives a centre-tapped inductor whose centre tap is on VDD. The tank is tuned by sg13_lv_pmos inversion-mode varactors and a 3-bit binary bank of cap_cmim capacitors switched by NMOS. Each varactor side is split into three sections whose gates are coupled through cap_cmim and biased through rppd from VSS, VBVAR and a tap between VBSW and VBVAR, so that the sections' C-V steps overlap over the tuning range. The varactor well is fed from VTUNE through Rt and returned to VDD through Ct. The gate and well time constants are equal, so a supply change above a few MHz moves both terminals of a varactor together.

A cascoded NMOS mirror with a 4-bit binary trim sets the tail current from the IREF pin. A differential buffer with rppd loads is AC-coupled from the tank and drives the gates of the radio's mixer quad through couplers. A common-mode loop compares a replica of the mixer's switching pair and bleed resistor with a reference drop, and sets the quad's gate bias through resistors from a node of its own, so that the bleed current stays at its nominal value under LO swing.

::

                VDD (centre tap)
                   |
           [inductor, 1.0 nH differential, Q 10]
              TP   |            |   TN
      +------------+------------+------------+
      | vco4488_core  pair in an isolbox,    |<-- VTUNE, VBVAR, VBSW
      |               three varactor sections|
      | vco4488_bank  3-bit cap_cmim bank    |<-- CAP[2:0], VBSW
      +-----------------+--------------------+
                        | TAIL
      vco_tail    cascoded mirror, 4-bit trim <-- IREF, TAIL[3:0], EN
      TP, TN --> vco_buffer --couplers--> LOP, LON --> mixer quad
                                  ^ LOBIAS
      vco_cmloop  5T OTA and bias PMOS <-- replica pair and replica bleed resistor

The inductor is a lumped model outside the drawn blocks, with Q of 10.0 at 4.5 GHz and 27 C, series resistance with the TopMetal2 temperature coefficient, oxide and substrate parasitics, and a winding capacitance.

Pins
====

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - supply, shared with the baseband logic, and the inductor's centre tap
   * - VTUNE
     - input
     - 0.2 to 1.0 V, source impedance at most 100 Ohm at 25 MHz
     - tuning voltage into the varactor well through Rt, no DC current; frequency falls as VTUNE rises
   * - CAP[2:0]
     - input
     - 1.2 V CMOS
     - capacitor code, a 1 adds capacitance
   * - TAIL[3:0]
     - input
     - 1.2 V CMOS
     - tail current code, 150 uA a step from 2.4 mA
   * - EN
     - input
     - 1.2 V CMOS from a kit inverter or buffer of drive 1 or more (sg13g2_inv_1, sg13g2_buf_1)
     - steers the tail current into the pair
   * - IREF
     - input
     - 50 uA into the pin
     - reference current of every mirror
   * - VBVAR
     - input
     - 0.25 V, sinks 100 uA
     - gate bias of the middle varactor sections and lower leg of the upper sections' taps
   * - VBSW
     - input
     - 0.9 V, sources up to 0.31 mA
     - off-switch drain bias of the bank and upper leg of the upper sections' taps
   * - VBBUF
     - input
     - 0.8 V, sinks up to 13 uA
     - lower leg of the buffer's gate-bias divider
   * - LOP, LON
     - output
     - common mode set by the loop
     - LO to the mixer quad's gates

The tail's steering line couples into EN at each edge, and a weaker pull-up, such as a NOR gate's, lets EN rise past the 1.5 V device rating at 1.32 V.

Operating conditions
====================

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - VDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - junction temperature
     - -40 C
     - 27 C
     - 85 C
   * - VTUNE
     - 0.2 V
     - 0.6 V
     - 1.0 V
   * - VTUNE source impedance at 25 MHz
     - 0 Ohm
     -
     - 100 Ohm
   * - VBVAR and VBSW source impedance at 25 MHz
     -
     -
     - 100 Ohm
   * - delay from VDD and IREF up to EN asserted
     - 60 us
     -
     -
   * - load on LOP and LON
     -
     - the mixer quad
     -

The load is the radio's mixer quad: four switches sized as the loop's replica device, two transconductors of 1.0 mA, and two rppd bleed resistors that carry 0.5 mA each at nominal. Every bench loads the buffer with that quad, whose transconductors take their gate from a diode-connected finger of their own geometry fed with 125 uA, as a mixer is biased, so that they carry 0.93 to 1.10 mA over the corners and mismatch samples. The loop assumes 1.0 mA a side (its replica carries a fifth of one transconductor). An error in that current moves the bleed error by 0.22 to 0.28 points for each per cent, and the bleed row holds for transconductors of 0.85 to 1.2 mA, 1.0 mA within -15 % and +20 % (bleed bench with 12 samples at each corner, extracted, doc/notes/bleed-transconductor-mirror.md).

Supply rejection relies on equal time constants at the varactor gates (Rg Cc) and at the well (Rt Ct). The source impedance of VTUNE, VBVAR and VBSW adds to them, and the matched time constant is centred on 50 Ohm of VTUNE source. The rule for VTUNE is an impedance of at most 100 Ohm at 25 MHz, the supply ripple frequency of the specification. A PLL's second-order loop filter meets it when the capacitor that sits directly at the pin is 64 pF or more. The ripple bench drives VTUNE from such a filter, 100 pF at the pin in parallel with 5 kOhm and 1 nF in series (64 Ohm at -89 degrees at 25 MHz), and the ripple rows hold there as they do at 0 and 100 Ohm. The tail's gate-line filter settles about 60 us after power-up, which sets the delay before EN.

Electrical characteristics
==========================

Every figure below names the run that made it and whether it comes from the model, the schematic or the extracted layout. "Extracted" means that the core, the bank, the tail, the buffer and the common-mode loop are simulated from their drawn layouts with capacitance only. The inductor is always its lumped model. Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, wcs passives), ss_hot (1.08 V, 85 C, wcs passives) and ff_cold (1.32 V, -40 C, bcs passives). Trim is applied at each corner before the tuning margins, pushing, start-up and power are measured. Phase noise is an estimate from ``.noise`` densities, tank Q and transient amplitude, because ngspice has no periodic noise analysis.

.. include:: datasheet_results.rst

Plots
=====

.. figure:: datasheet_tuning.png

   Tuning curves of the eight capacitor codes at tt, from the model (lines) with the extracted transistor frequencies at 0.2, 0.6 and 1.0 V from the trim bench (dots).

.. figure:: datasheet_pn.png

   Phase-noise terms at 1 MHz offset at each corner's trimmed codes, at the worse of VTUNE 0.6 V and the steepest point of the oscillating tank's tuning curve, an estimate from ``.noise`` (pn bench, extracted). The tank term is Leeson's with a noise factor from the pair at balance. Each bias resistor's term is its noise at 1 MHz times its own section's tuning slope.

.. figure:: datasheet_startup.png

   LO at the quad's gates after EN, from a 1 mV tank imbalance, at the trimmed codes of each corner (trim bench, extracted).

.. figure:: datasheet_bleed.png

   Bleed current error with EN low and at tail codes 0, 8 and 15, at tt, with the LO swing of each case (bleed and bleed_idle benches, extracted).

The plots and the tables above are generated by ``make datasheet RUNS=... LABEL=...`` (doc/datasheet_plots.py) from the folders that one sign-off run leaves, the run that the results tables name, and from ``make spread`` for the untrimmed spread, whose table names its own run.

Trim
====

Each part is trimmed on the tester in two steps at VTUNE = 0.6 V. The capacitor code whose frequency is nearest 4488 MHz is chosen, with ties to the lower code. Then, at that capacitor code, the lowest tail code whose supply current reaches the target is chosen. The procedure is the Python package ``trim``, which holds no simulator:

::

   python3 -m trim readings.csv --target-ma 7.4 [--target-mhz 4488]

The readings file has the header ``kind,code,value`` and one line for each capacitor code (``cap``, 0 to 7, frequency in MHz) and each tail code (``tail``, 0 to 15, supply current in mA). The procedure prints ``cap_code = N`` and ``tail_code = N`` and exits 0. It stops with exit code 2 and a message that names the reading on any of the following:

- a missing or repeated reading, or a missing header
- a code that is not an integer or lies outside its range
- a value that is not numeric, not finite, or outside 1000 to 10000 MHz or 0 to 50 mA
- a line that does not have three fields, or an unknown kind
- a target current that no tail code reaches, or a target outside its range
- a reading against its codes' order: frequency must fall as the capacitor code rises and current must rise with the tail code. A step the wrong way of up to 2 MHz or 0.02 mA is accepted as the tester's repeatability, far under one code's step of about 90 MHz or 0.13 mA, and a larger one stops the procedure with a message that names both readings.

The target of 7.4 mA was the supply current at tail code 8 at tt on the schematic before the loop's reference branch grew to 400 uA, and on the trim bench's readings it gives tail codes 5 to 9 over the corners. The trim bench simulates the readings at each corner with stepped-code transients, with each tail code read 3 to 6 ns after its step, before the supply current settles, applies the same procedure and measures the rows at the chosen codes. Before trim, the frequency at CAP 4 and 0.6 V lies between 4367 MHz (ss_hot) and 4497 MHz (ff_cold) over the corners, and mismatch moves it by 1.8 to 2.4 MHz rms at each corner (``make spread`` on the design of commit 27fdf09, 12 samples a corner, extracted). A capacitor step is 70 to 110 MHz at mid-tune (the transistor frequencies of the model bench at tt, extracted), so the trimmed frequency lies within half a step of 4488 MHz and the tuning range keeps at least 3.69 % on either side at every corner (ss_cold, above 4488 MHz, in the clean-clone run on 27fdf09). The chosen codes and the spread are in the tables above.

Model
=====

The Verilog-A model ``models/vco4488.va`` stands for the whole macro in system simulations that are too long for the transistors, such as PLL settling or spectra with supply ripple. It is compiled by OpenVAF (``make osdi`` writes ``build/osdi/vco4488.osdi``) and has no events, so ngspice takes it with ordinary time steps. Its frequency comes from the tank, with the bank's capacitance for the code, each varactor section's C-V curve at the voltage across it, and the supply's paths into the tank through internal RC nodes. It integrates only the excess phase against a fixed carrier of 4488 MHz. LOP - LON is a cosine whose amplitude follows the tail code and the supply.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - VDD, VSS
     - supply, static and rippling
   * - VTUNE
     - tuning voltage, through the well's time constant
   * - CAP2 to CAP0, TAIL3 to TAIL0
     - codes, decoded smoothly at VDD/2
   * - LOP, LON
     - differential LO

The parameters are fitted at each corner by the model bench, which writes them to ``parameters.csv`` (name, value and unit) in its run folder, beside ``tuning.csv``, ``codes.csv`` and ``spur.csv``. A model card is made from that file. VTUNE is a real port: it feeds the varactor well through the drawn Rt (rwell) into the drawn Ct (cwell) to VDD, both read from the core's netlist at the corner, so the loop filter or source that drives VTUNE is placed in the netlist around the instance. An instance in ngspice reads:

::

   pre_osdi build/osdi/vco4488.osdi
   .model vco4488_tt vco4488 inductance=... cfixed=... rwell=... cwell=...
   rtune vtune_s vtune 50
   nvco vdd 0 vtune cap2 cap1 cap0 tail3 tail2 tail1 tail0 lop lon vco4488_tt

The internal nodes ``phase`` (excess phase in rad), ``frequency`` (in GHz) and ``envelope`` (LO amplitude) can be read for measurements that do not need the carrier. The model agrees with the extracted transistors at 0.6 V within the figure of the model row in the results table, over all eight codes at every corner. Its one large-signal correction is fitted at code 0, so the other seven codes check it. With 5 mV of 25 MHz ripple on VDD at CAP 0 and VTUNE 0.2, 0.6 and 1.0 V (``make spur-transistor``, every block extracted, 100 Ohm of VTUNE source), the model's sideband lies 2.2 to 5.1 dB above the transistors' at tt and ff_cold, so the model is pessimistic there, and within 0.5 dB of them at ss_hot except at 1.0 V, where it reads 2.3 dB low (doc/notes/spur-transistor-range.md). It therefore misses the 1.5 dB agreement that the design aims at. One supply path of the transistors, a change of the tank's swing that holds for about 14 ns after a supply step, is fitted to a transistor supply step at code 7 and 0.6 V and not derived from a block. Probe runs put its fast part in the tank's own supply and the buffer's input, and a slower part in the tail and the loop, but no single node that holds it was found (doc/notes/model-held-swing.md).

Away from 0.6 V the model is less close. Against the trim bench's transistor frequencies at the ends of the tuning range (same run, at each corner's trimmed tail code), it reads up to 1.6 % high at 0.2 V and up to 1.0 % high at 1.0 V. The model does not hold phase noise, start-up, the common-mode loop or the bleed current, and its frequency outside 0.2 to 1.0 V of VTUNE is an extrapolation of the fitted C-V curves.

Layout and area
===============

One Magic script draws the core, the bank, the tail, the buffer and the common-mode loop from the PDK's generators (``make layout``). The pair sits in an isolbox, common-centroid with dummies, and the varactors, couplers and bias resistors are placed symmetrically about the tank's axis. The loop's replica pair sits in an isolbox of its own, and its matched resistors and OTA pairs are interdigitated. The inductor is not drawn. Its ends and centre tap are the core's TopMetal2 pins.

The areas of the drawn blocks are given in the tables above. The blocks are not yet placed together in one drawn top cell, so the macro's footprint is an estimate of about 0.21 mm2: the sum of the drawn blocks with a tenth more for the wiring between them, and a square of 250 um for the spiral below with a keep-out of 50 um around it. The inductor is to be a two-turn octagonal spiral in TopMetal2 of 150 um outer diameter with 8 um turns at 2 um spacing, which gives 1.006 nH differential by the modified Wheeler expression and 1.003 nH by the current-sheet expression (Mohan et al., Simple accurate expressions for planar spiral inductances, IEEE JSSC 1999, octagon coefficients; ``python3 layout/inductor_size.py 150 2 8 2``). The same spiral at 250 um outer diameter would be 2.06 nH.

.. image:: vco4488_core.png
   :width: 45%
.. image:: vco4488_bank.png
   :width: 45%
.. image:: vco_tail.png
   :width: 45%
.. image:: vco_buffer.png
   :width: 45%
.. image:: vco_cmloop.png
   :width: 45%
