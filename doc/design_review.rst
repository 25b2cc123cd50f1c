Design review
=============

The plan was reviewed before design work, and again later, by reading the plan and the specification. Each finding below was worked as a concrete failing case by hand arithmetic, and its numbers are the review's, not a simulation's. The table keeps the case, its severity, the fix or the reason for none, and the run that covers it. Figures from these runs are listed in the README's results table with the run that made them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run
   * - DR1
     - At tt with 5 mV of 25 MHz supply ripple, a varactor gate held only by a large bias resistor follows the tank through its coupler while the well sits on a quiet VTUNE, so about 0.85 of the ripple lands across the varactor (a spur near -24 dBc).
     - high
     - The well node is fed from VTUNE through Rt and returned to VDD through Ct, with Rt Ct equal to Rg Cc, so both varactor terminals carry the same ripple.
     - ``ripple`` bench (AC, VDD to the varactor's gate-to-well voltage at 25 MHz, with 100 Ohm and 0 Ohm on VTUNE); the ``model`` bench's spur row at both source ends, and the transistor ripple transient at tt (``make spur-transistor``).
   * - DR2
     - The quad's switches sit near threshold, so their common source rides the LO and the bleed current falls by 4 to 15 % under swing, which a DC replica cannot see.
     - high
     - The replica is a scaled switching pair driven from LOP and LON, so the swing term sits inside the loop.
     - ``bleed`` bench (12 mismatch samples at every corner, and at TAIL 0, 8 and 15 at tt) and ``bleed_idle`` (EN low at tt).
   * - DR3
     - At ff_cold, CAP 0, TAIL 15 and VTUNE 0.2 V the pair's drain would sit more than 1.5 V above a grounded bulk.
     - high
     - The pair sits in an isolbox with its p-well on the tail node.
     - ``stress`` bench at every corner, both tuning ends.
   * - DR4
     - The phase-noise budget took the tank term at tt with peak power and left out the VTUNE source.
     - medium
     - Every bias resistor and reference has its own term, and the tank term uses rms power at the corner's temperature.
     - ``pn`` bench, each term printed; the estimator's known-answer test in ``tests/test_measure.py``.
   * - DR5
     - A tank imbalance set at time zero rang down before the tail current arrived, so start-up grew from solver rounding.
     - medium
     - The tail mirror stays biased with EN low and EN steers only its output branch; the 1 mV imbalance is an initial condition at the EN edge.
     - ``trim`` bench, start-up from 1 mV and 0.1 mV, ``seed_delay_ratio`` near 1.
   * - DR6
     - At ss_cold the varactor's C-V curve moves off 0.6 V, so a 10 % span of one code leaves under 3 % upper margin after half an LSB of trim error.
     - medium
     - The span of one code is at least 12 %.
     - ``trim`` bench, f(0.2), f(0.6) and f(1.0) for every code; ``tests/cases/half_lsb.csv``.
   * - DR7
     - A start-up ratio of 1.7 at 1.15 mA a device needs gm/Id near 19 and a pair so wide that its junction and overlap eat the tank.
     - medium
     - 3.6 mA of tail current and a ratio of 1.5 at ss_hot, with the pair's capacitance carried in the tank budget.
     - ``pair`` bench (operating point: gm, gm/Id and capacitance per tank node) and ``function`` at CAP 4.
   * - DR8
     - With a 0.8 V bleed drop at 1.08 V and wcs rppd the switch sources sit near 0.2 V and starve the transconductors.
     - medium
     - The bleed drop is 0.6 V at nominal current.
     - ``bleed`` bench, ``switch_source_v`` and ``gm_vds_v`` at every corner.
   * - DR9
     - The quad was fed from VDD, so the power and the trim's current readings carried 2 mA that is not the macro's.
     - low
     - The quad has its own bench supply, and power counts the macro's VDD pin and the bench references.
     - ``trim`` bench, ``power_mw`` itemised as tail, buffer, loop and bias.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run
   * - SR1
     - Rejection needs equal time constants at the varactor's gate and well, and the sources driving VTUNE and VBVAR add to Rt and Rg. A loop filter of 500 Ohm at 25 MHz on VTUNE gives 12 ns against 8.8 ns and a spur near -39 dBc.
     - high
     - The pin table bounds the source impedance of VTUNE and VBVAR at 25 MHz, and Rt and Rg are sized for the middle of that range.
     - ``ripple`` bench at both ends of the allowed VTUNE source; the ``model`` bench's spur row at both ends.
   * - SR2
     - The grounded-bulk fallback for the pair cannot meet the stress, swing and phase-noise rows together.
     - medium
     - The isolbox pair is kept, and the fallback is not used. The isolbox must pass DRC, LVS and extraction before the core is drawn.
     - Open until the layout exists.

Third review
------------

The first circuit was run at crossings of the transistor and passive corners, and the revised plan was then read again by a reviewer who had only the specification and the plan. Figures in the failing cases are from those schematic runs and from that reading.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run
   * - RR1
     - With ss transistors, bcs passives, -40 C and 1.08 V the loop rails (PCTL at 0.08 V), the bleed runs 5.7 % high and the quad's gates get 0.40 Vppd, because the rppd loads that set the quad's gate bias drop more than the PMOS currents can make up.
     - high
     - The buffer reaches the quad through couplers, and the loop sets the quad's gate bias through rppd from a bias node of its own.
     - ``function`` and ``bleed_idle`` at ``ss_bcs_cold`` in the crossing configuration.
   * - RR2
     - With ff transistors, wcs passives, 85 C and 1.08 V, trimmed to CAP 1 and TAIL 7, the pair is voltage-limited and pushing reaches 39 MHz/V.
     - high
     - A flatter varactor at 0.6 V and a pair that stays current-limited, with pushing budgeted at 20 MHz/V.
     - ``pushing`` at the codes that trim chose, at ``ff_wcs_hot`` in the crossing configuration; the whole trim bench there as ``make trim-crossings``.
   * - RR3
     - Phase noise at ss_hot is 0.36 dB inside its limit, set by the FM of the varactor bias resistors through a slope of 1525 MHz/V.
     - high
     - Overlapping varactor sections and a varactor no larger than the margins need lower the slope at 0.6 V, with -105 dBc/Hz budgeted on the schematic.
     - ``pn`` terms at every corner, schematic and then extracted.
   * - RR4
     - With 0 Ohm on VTUNE the ripple share across the varactors is 0.039 at ff_cold, a sideband near -44.6 dBc before any other path adds.
     - high
     - The matched time constant is centred on 50 Ohm of VTUNE source, and the varactor share is budgeted at 20 MHz/V.
     - ``ripple`` at both source ends over 12 mismatch samples at every corner; the model's spur at both ends.
   * - RR5
     - The bias-node PMOS adds gain and a pole, so with the first loop's compensation the crossover moves past 100 MHz and the phase margin goes negative.
     - high
     - A Miller capacitor from the bias node to the OTA's output and a smaller OTA current put the crossover near 5 MHz at every node voltage.
     - ``cmloop`` loop break at both ends of the node's range, at every corner and at the crossings.
   * - RR6
     - Lower bias resistors at the same time constant raise the VTUNE source's share of the well resistance, so 0 and 100 Ohm of source miss by 14 %.
     - high
     - Rt plus 50 Ohm stays at 1 kOhm or more, and the FM cut comes from the slope.
     - ``ripple`` at both source ends over 12 mismatch samples.
   * - RR7
     - The tail's FM term at ss_cold stays above the tank term whatever the varactor does, because the reference branch's noise is mirrored 1 to 72.
     - medium
     - The tail mirror's gate line is filtered at tens of kHz, with the filter resistor's own noise counted.
     - ``pn`` tail term against the tank term at ss_cold and ff_cold.
   * - RR8
     - A -50 dBc varactor sideband, 20 MHz/V of static pushing and the bank's 10 MHz/V add to -44.2 dBc.
     - medium
     - The supply sensitivity at 25 MHz is budgeted at 50 MHz/V in sum, of which the varactors take at most 20 MHz/V.
     - ``ripple`` sensitivity rows at both source ends; the model's spur row, with the transistor ripple transient at tt beside it.
   * - RR9
     - With EN low at ss transistors, bcs passives, -40 C and 1.08 V the quad's gates need about 1.05 V, which a bias node that stops 0.1 V under VDD cannot give.
     - medium
     - The bias-node PMOS reaches VDD less 20 mV in triode at that crossing.
     - ``bleed_idle`` at ``ss_bcs_cold`` in the crossing configuration.

Fourth review
-------------

The sized LO path and the varactor split from fixed references were read by a reviewer who had only the specification and the plan, and worked by hand arithmetic. One further fault was found by simulation before the review and is listed first.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run
   * - CR0
     - At tt, CAP 4, TAIL 7 the whole circuit pushes 83 MHz/V, against 6.6 MHz/V before the LO path changed. The buffer's 1.18 pF input couplers put about 0.87 of the tank swing on a wide pair whose drains, on rppd loads to VDD, fall into triode for part of each cycle, and that part follows VDD. Shrinking the couplers alone trades the pushing against LO swing (23 MHz/V at 0.85 Vppd, 8 MHz/V at 0.66 Vppd).
     - high
     - The buffer pair's gates take their DC level from a node 0.22 V under VDD that moves 0.91 V per volt of supply, so the pair's gate-to-drain voltage and its share of each cycle in triode no longer follow VDD (pushing 3.5 MHz/V at tt, schematic).
     - ``pushing`` at the trimmed codes at every corner in the trim bench and at the crossings; ``function`` for the LO swing.
   * - CR1
     - A divider that draws only 100 uA from VBSW has a Thevenin resistance far below the upper section's Rg at 14 ns, so either the section's coupler grows four-fold or its gate carries most of the ripple.
     - high
     - The tap is 7 kOhm from VBSW and 6 kOhm from VBVAR a side (3.23 kOhm Thevenin), and the section's coupler (4.15 pF) and shunt are sized to that resistance, so the time constant and the ripple balance hold.
     - ``ripple`` with 12 samples at every corner, both VTUNE source ends.
   * - CR2
     - With fixed gate references the steps move 0.16 V up at ss_cold while trim centres the code at 0.6 V, so the range below 0.6 V could fall under the 3 % row.
     - high
     - The low and high sections are each six times the middle one, so each end of the range keeps a full section.
     - ``trim`` margins at every corner and at the crossings.
   * - CR3
     - VBVAR's 100 Ohm source carries the ripple currents of both sides' middle and upper gates, which the time-constant match leaves out.
     - medium
     - The gates' Rg and shunts are balanced with the bench's 100 Ohm on VBVAR and VBSW in place.
     - ``ripple`` with the bench's source impedances.
   * - CR4
     - A PLL's loop filter drives VTUNE. At 25 MHz its last capacitor (10 to 20 pF) is 318 to 637 Ohm, which unbalances the well's time constant and leaves 7 to 12 % of the ripple across the varactors.
     - medium
     - The pin table bounds VTUNE's source impedance at 100 Ohm from 10 to 100 MHz (for example 100 pF or more at the pin).
     - ``ripple`` at 0 and 100 Ohm; the model's spur with the source impedance as a parameter.
   * - CR5
     - The loop's crossover of 3 to 6 MHz and its slew through the Miller capacitor make the bleed current settle 100 to 200 ns after EN, so the bleed runs grow from 70 to 150 ns and dominate CI's time.
     - medium
     - The bleed benches average over 135 to 150 ns. The run time is recorded against the 30-minute aim.
     - CI wall time.
   * - CR6
     - Pushing of 21.6 MHz/V at ff transistors, wcs passives, 85 C and 1.08 V exceeds the 20 MHz/V budget.
     - medium
     - That crossing is a corner of the crossing configuration, whose pushing row runs at the codes that trim chose there.
     - ``pushing`` in ``signoff/vco4488_crossings.toml``.
   * - CR7
     - The tail's gate filter (500 kOhm into 20 pF) settles in about 60 us after power-up, so an EN asserted earlier starts the oscillator with part of its tail current.
     - low
     - The pin table asks that EN follow VDD and IREF by at least 60 us.
     - none, a pin requirement.
   * - CR8
     - The buffer's 56 units give 2.8 mA at 50 uA each, not the 3.3 mA of the plan.
     - low
     - The buffer is resized under CR0 and its current is read from the trim bench's power items.
     - ``trim`` power items.
   * - CR9
     - The pin table does not say that VBSW sources and VBVAR sinks the tap current.
     - low
     - The pin table gives each reference's DC current.
     - none, a pin requirement.

Review of the release
---------------------

The release was run away from the points that its benches fix, its clean-clone CI was run on a slower machine (8 cores of a 2.0 GHz Xeon), its layout was read and mutated, and it was tried as an integrator would use it. Figures in the failing cases are from those runs and readings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run
   * - AR1
     - The model's spur at ff_cold with 100 Ohm on VTUNE is -48.1 dBc at 0.6 V, the only point judged, but -43.6 dBc at 0.2 V (CAP 0). The transistors give -47.2 dBc at 0.3 V, so the model's held-swing term, fitted at 0.6 V and code 7, is 3 dB pessimistic there.
     - high
     - The spur bench sweeps VTUNE over 0.2 to 1.0 V at every code and both source ends and reports the worst, and the model is compared with transistor ripple transients at 0.2, 0.6 and 1.0 V. Not fixed in the design: the transistors give -42.44 dBc at ss_hot and 0.2 V, because the tail current and the tank's swing follow VDD there, and the model is 2.2 to 5.1 dB pessimistic at tt and ff_cold after three fits of its held swing. The row stands in signoff/pending.
     - ``model`` bench, spur row over the range at every corner; ``make spur-transistor`` at tt, ff_cold and ss_hot, recorded in doc/notes/spur-transistor-range.md.
   * - AR2
     - At ss transistors, bcs passives, -40 C and 1.32 V (CAP 0, TAIL 15, VTUNE 0.2 V) the buffer pair's gate to bulk reaches 1.519 V, and 1.463 V at ff_cold where the row printed 1.369 V. The stress deck probed no gate to bulk or gate to source of the buffer.
     - high
     - The stress bench lists every pair of terminals of every lv device from the netlist that it simulates, bulk included. The buffer's gate level came down to 0.32 V under VDD with 310 Ohm loads, so the worst pair is 1.418 V over every corner and crossing, the core's varactor gate to well.
     - ``stress`` and ``device_stress_margin`` (1.45 V) at every corner and crossing, with ss, bcs, -40 C, 1.32 V in ``signoff/vco4488_crossings_high.toml``; pushing and LO swing re-run after the change (``trim``, ``pushing``, ``function``).
   * - AR3
     - At ss_hot and VTUNE 0.4 V the phase noise is -105.3 dBc/Hz against -109.3 at 0.6 V, through the low section's slope. The bench ran at 0.6 V only.
     - medium
     - The pn bench finds the trimmed codes from the trim bench's own readings, runs at 0.6 V and at the steepest point of the oscillating tank's tuning curve, and reports the worse with its VTUNE.
     - ``pn`` row at every corner.
   * - AR4
     - The bench holds the quad's transconductors at exactly 1.000 mA with a behavioural servo, while a fifth of any error in that current reaches the bleed.
     - medium
     - The bench biases the transconductors from a diode-connected finger of their own geometry with its own mismatch, and the datasheet states the current that the loop assumes (1.0 mA) and the range over which the row holds (0.85 to 1.2 mA).
     - ``bleed`` row with 12 samples at every corner.
   * - AR5
     - The clean-clone CI on the slower machine took 61 min and exited 2, because the crossing configuration ran under nice beside the models configuration and its cold runs hit their 30-minute limits.
     - high
     - No configuration runs under nice. Every simulation takes one core (command benches run theirs one at a time), and the small configurations run side by side on one core each before the crossings and the models configuration each take every core, so no more simulations run at once than there are cores. Each bench's wall-clock limit leaves at least three times its run's time, and CI prints its CPU time. A CPU ledger is kept against the main that each change starts from.
     - ``.ci/run`` wall and CPU time; doc/notes/ci-cpu-ledger.md.
   * - AR6
     - A core drawn with the isolbox ring's link to VDD deleted still extracts and passes the pex match, because the project's extraction writes the isolbox on the schematic's nets.
     - high
     - The extraction takes the isolbox's n-well and substrate nets from the drawing.
     - Open: a planted layout fault that floats the ring, with the drawn macro.
   * - AR7
     - Each tank side's 1.8 mA average reaches the pair through one Via4 cut rated 0.4 mA, and the tail's 3.5 to 4.5 mA runs on 0.5 um of Metal3 rated 1 mA.
     - high
     - Via arrays and widths within the kit's LEF limits on every DC path.
     - Open: a committed script that reads the drawing and fails on any DC path over its limit, with the drawn macro.
   * - AR8
     - Half of TN's devices reach their bus through two more Via4 cuts and a Metal5 jumper than TP's.
     - medium
     - Both buses change layer the same way.
     - Open: TP and TN meet the same number of cuts in the drawing.
   * - AR9
     - The substrate strip under the pair has no via to VSS, and the long strip is tied at one point.
     - medium
     - Both are tied at every section.
     - Open: DRC and the drawing.
   * - AR10
     - The loop's reference resistor strips stand at the outer edges of their lines and the current-source rows end without dummies.
     - low
     - A dummy strip at each end of the resistor lines and a dummy segment at each end of the rows.
     - Open: ``bleed`` row with 12 samples after the redraw.
   * - AR11
     - The model's well network fits to 12.6 kOhm and 1.19 pF at tt against the drawn 1.6 kOhm and 8.4 pF, so the VTUNE source weighs 8 times too little. VTUNE carries no current, VDD draws none, EN and the bias pins are parameters, and no model card is shipped.
     - medium
     - The well network is read from the core's drawn Rt and Ct at the corner and VTUNE carries its current. The pins, the supply current and committed model cards follow with the three bands.
     - ``model`` bench prints the well network and checks it against the well's own ripple (within 1 % at the four corners). The pins and cards are open.
   * - AR12
     - The datasheet put 1.0 nH in a two-turn octagon of 250 um (about 2.1 nH), stated VTUNE's source rule over a band that its own 100 pF advice does not meet, showed one power value as minimum, typical and maximum, and named no run for its plots.
     - medium
     - Each is corrected, VTUNE's rule is an impedance at 25 MHz with the loop-filter capacitance that meets it, and every figure names its run.
     - ``ripple`` rows with VTUNE driven from a second-order loop filter; tests/test_inductor_size.py; reading the datasheet against the runs it names.
   * - AR13
     - A tail reading of 9.9 mA between 6.55 and 6.85 mA was accepted and tail code 2 chosen.
     - low
     - Readings against their codes' order by more than the tester's repeatability (2 MHz, 0.02 mA) are refused, naming both readings.
     - tests/test_trim.py with the cases in tests/cases/ in both orders and within the tolerance.
   * - AR14
     - EN's pin table named no driver; a NOR gate lets EN pass 1.5 V at 1.32 V. Pushing, Kvco and trim codes were overstated.
     - medium
     - Pin tables name EN's driver; three statements narrowed.
     - Documents only.

Review of the plan after the release
------------------------------------

The plan for the whole macro, the three bands and the dividers was read by a reviewer who had only the specification and the plan, and worked by hand arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run
   * - PR1
     - A band's input pair going from cut off to switching adds 100 to 150 fF at its gate, about 2 % of frequency, at every band switch.
     - high
     - Every input pair conducts always, and cascodes after it steer its current to the shared loads or to VDD.
     - Open: each band's frequency selected against unselected within 100 kHz, with the three bands.
   * - PR2
     - At 1.08 V a cascoded selector under loads that drop 0.45 V leaves its devices in triode over much of the swing, and two more cascode drains add 25 to 40 % to the drain node.
     - high
     - vco_losel is a block of its own with a stack table at 1.08 V and a drain-capacitance table, the LO amplitude is equalised across bands, and each band has its own VDD pin.
     - Open: LO row on each band at every corner, power row per band.
   * - PR3
     - With 3960 MHz selected and 3432 MHz running beside it, a coupling factor near 0.006 gives a tone near -33 dBc, and pulling puts a sideband on the third band.
     - high
     - Off path -46 dBc, magnetic coupling -46 dBc and supply and substrate -50 dBc, with k at most 0.0012 between neighbours and 3960 MHz placed between the other two.
     - Open: the three-oscillator transient's tones within 1 GHz at the quad, every corner.
   * - PR4
     - With bcs passives, CAP 0 and VTUNE under 0.2 V the 4488 MHz band reaches about 5.3 GHz, above the divider's timed input.
     - medium
     - The divider is timed at 700 MHz at the slow corner, and the prescaler's range is VTUNE 0 V to VDD at every code.
     - Open: prescaler row over that range; a tt transient from VTUNE 0 V.
   * - PR5
     - The integration runs add about 40 runs to about 200, and two more bands triple the oscillator benches.
     - medium
     - A CPU ledger per change against main on one machine, with cuts that keep coverage.
     - doc/notes/ci-cpu-ledger.md.
