# vco4488

vco4488 is a 4488 MHz LC oscillator hard macro in IHP SG13G2 for the band-3 local oscillator of a multiband OFDM UWB receiver, with its production trim. It runs from the 1.2 V supply that it shares with the baseband logic, so its main figure is frequency pushing, which must stay at or below 30 MHz/V. A cross-coupled NMOS pair in an isolated p-well drives a centre-tapped inductor whose centre tap is on VDD. Every element that hangs on the tank is biased so that a supply change moves no voltage across it. The varactor of each side is split into three sections whose gates sit on VSS, on VBVAR and on a tap between VBSW and VBVAR, so their C-V steps overlap over the tuning range. A differential buffer, AC-coupled from the tank, drives the gates of the radio's mixer quad through couplers, and a common-mode loop sets the quad's gate bias through resistors from a node of its own, so that the mixer's bleed resistor carries its nominal current under LO swing.

```
             VDD (centre tap)
                |
        [lumped inductor, 1.0 nH diff, Q 10]
           TP   |            |   TN
   +------------+------------+------------+
   | vco4488_core  pair in isolbox,       |<-- VTUNE, VBVAR, VBSW
   |               3 varactor sections    |
   | vco4488_bank  3-bit MIM bank         |<-- CAP[2:0], VBSW
   +-----------------+--------------------+
                     | TAIL
   vco_tail  cascoded mirror, 4-bit trim  <-- IREF, TAIL[3:0], EN
   TP,TN --> vco_buffer --couplers--> LOP, LON --> mixer quad (bench load)
                              ^ LOBIAS
   vco_cmloop  5T OTA, bias PMOS <-- replica pair on LOP/LON and replica bleed resistor
```

## Results

Every figure below comes from the clean-clone `.ci/run` of 2026-12-21 on commit 27fdf09 (28 min 36 s in all on 8 cores, 10493 s of CPU time, ending exit 0), with every block (core, bank, tail, buffer and common-mode loop) simulated from its extracted layout (capacitance only) and the inductor from its lumped model. Each row is judged over the whole operating range: 1.08 to 1.32 V, -40 to 85 C, and VTUNE 0.2 to 1.0 V where the bench sweeps it (spur, phase noise, stress and the tuning margins). The binding rows are the specification's, the rows marked "own" are the project's from its design review, and the worst corner is named. The phase-noise figure is an estimate from `.noise` densities, tank Q and transient amplitude, and the spur and model rows come from the Verilog-A model. `signoff/vco4488.toml` ends SIGNOFF OPEN, because the spur row misses the specification's -45 dBc at the low end of the tuning range and stands in `signoff/pending`.

| Row | Limit | Worst | Corner | Bench |
|---|---|---|---|---|
| tuning margin below 4488 MHz | at least 3 % | 5.75 % | ff_cold | trim |
| tuning margin above 4488 MHz | at least 3 % | 3.69 % | ss_cold | trim |
| pushing, trimmed codes, 0.6 V, read 20 to 30 ns after enable (see Trim) | at most 30 MHz/V | 5.0 MHz/V | ss_hot | trim |
| spur, 5 mV at 25 MHz, VTUNE 0.2 to 1.0 V (model) | at most -45 dBc | -39.04 dBc, missed | ss_hot, VTUNE 0.2 V, CAP 0, 100 Ohm | model |
| phase noise at 1 MHz, trimmed codes, worse of 0.6 V and the steepest point, an estimate | at most -102 dBc/Hz | -105.50 dBc/Hz | ss_hot | pn |
| bleed current error, 12 mismatch samples | at most 10 % | 7.36 % | ss_cold, sample 12 | bleed |
| start-up to 0.6 Vppd from 1 mV | at most 30 ns | 5.98 ns | ss_hot | trim |
| power at the trimmed codes | at most 12 mW | 9.63 mW | tt | trim |
| largest voltage across any two terminals of any lv device | at most 1.5 V | 1.418 V | ss_cold | stress |
| model against transistors | at most 0.5 % | 0.251 % | ss_hot | model |
| function, CAP 4, TAIL 8, 0.6 V | 4353 to 4623 MHz | 4437.0 MHz | tt | function |
| LO swing at the quad's gates | at least 0.6 Vppd | 0.833 Vppd | ss_hot | function |
| common-mode loop phase margin | at least 45 deg | 64.6 deg | ss_cold | cmloop |
| the same device voltage with 50 mV to spare (own) | at most 1.45 V | 1.418 V | ss_cold | stress |
| ripple across the varactors, 100 Ohm, 0 Ohm and the loop filter on VTUNE (own) | at most 0.05 | 0.0162, 0.0177, 0.0138 | ff_cold | ripple |
| varactor supply sensitivity at 25 MHz, the same three sources (own) | at most 20 MHz/V | 14.2, 15.7, 12.0 MHz/V | ff_cold | ripple |
| model spur at VTUNE 0.6 V, the well-return fault's row (own) | at most -45 dBc | -49.19 dBc | tt | model |
| bleed error at TAIL 0, 8 and 15, and with EN low (own) | at most 10 % | 0.11 %, 0.26 % | tt | bleed, bleed_idle |
| start-up ratio of the pair (own) | at least 1.5 | 1.59 | ss_hot | pair |
| start-up delay, 0.1 mV against 1 mV, in ln(10) time constants (own) | 0.8 to 1.25 | 0.94 | ss_cold | trim |
| inductor Q at 4.5 GHz, 27 C (own) | 9.9 to 10.1 | 10.01 | tt | inductor |
| common-mode loop gain (own) | at least 40 dB | 43.7 dB | ss_hot | cmloop |

The spur row is judged on the model, which the specification names for it. The model sweeps every code at VTUNE 0.2, 0.4, 0.6, 0.8 and 1.0 V with 0 and 100 Ohm of VTUNE source, and its worst lies at 0.2 V and CAP 0, where the varactor's low section is steepest. The transistors with the same ripple (`make spur-transistor` and the spur bench's 0.2 V run, every block extracted, doc/notes/spur-transistor-range.md and doc/notes/tail-steering-headroom.md) miss -45 dBc there too at ss_hot, -42.07 dBc with the tail's wider steering switch, and give -48.46 dBc at tt and -47.13 dBc at ff_cold. At tt and ff_cold the model reads 2.2 to 5.1 dB above the transistors. The design's first attempt on this row doubled the tail's steering switch, which took the tail current's supply dependence in oscillation at ss_hot from 9.7 to 0.3 % a volt and the transistor sideband from -40.07 to -42.07 dBc. The rest of that sideband comes through the varactors' and the buffer's own supply paths, and the buffer's lower gate level (for device stress) added about 2 dB of it.

Phase noise holds the binding row with 3.5 dB to spare at its worst point, VTUNE 0.4 V at ss_hot, and meets the -108 dBc/Hz stretch row only at ss_cold. The bleed error averages 1 to 4 % by corner, with the quad's transconductors biased from a mirror of kit devices that carries 0.93 to 1.10 mA (doc/notes/bleed-transconductor-mirror.md).

| Crossing configurations, same run | Worst | Crossing |
|---|---|---|
| LO at the quad's gates | 0.744 Vppd | ff, wcs, 85 C, 1.08 V |
| pushing at the codes that trim chose there, read 20 to 30 ns after enable | 8.72 MHz/V | ss, wcs, -40 C, 1.32 V |
| largest device voltage | 1.419 V | ss, wcs, -40 C, 1.32 V |
| the same at ss, bcs, -40 C, 1.32 V (`signoff/vco4488_crossings_high.toml`) | 1.418 V | |
| loop phase margin | 65.5 deg | ss, wcs, -40 C, 1.32 V |
| loop gain (own 40 dB, pending) | 20.6 dB | ss, bcs, -40 C, 1.08 V, EN low |
| bleed with EN low | 2.30 % | ff, wcs, 85 C, 1.08 V |
| varactor ripple sensitivity, 100 Ohm, 0 Ohm, loop filter | 14.7, 16.8, 12.4 MHz/V | ss, bcs, -40 C, 1.08 V |
| buffer gain (architecture's 1.2, pending) | 1.173 | ff, bcs, 85 C, 1.08 V |

| Trim bench, extracted | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| chosen codes (CAP, TAIL); a tester that reads settled currents can choose a tail code one lower | 4, 7 | 4, 9 | 3, 9 | 4, 5 |
| margins below / above 4488 MHz | 6.83 / 5.05 % | 6.84 / 3.69 % | 5.97 / 5.72 % | 5.75 / 7.03 % |
| power | 9.63 mW | 8.62 mW | 8.54 mW | 10.61 mW |

The margin above 4488 MHz at ss_cold (3.69 %) meets the specification's 3 % but not the 4 % that the architecture aims at, because the buffer's lower gate level lifted the tank by about 5 MHz and trim moved from CAP 3 to CAP 4 there.

## Setting up and running

The project needs ngspice, Magic, OpenVAF, a Python with the klayout module (`$PYTHON_EXE`), the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with venv, and the sign-off command `signoff`, which is a tool this project needs and does not contain. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make layout` | draws the bank, tail, buffer, core and loop into `build/gds/` and writes their extracted netlists into `build/pex/` |
| `make sim` | runs the whole circuit at tt (the function bench, then the trim bench with its rows) and prints its figures |
| `make osdi` | compiles the Verilog-A model into `build/osdi/vco4488.osdi`, which every simulation of `signoff/vco4488.toml` loads |
| `make model` | runs the model bench at tt into `build/model_tt` |
| `make test` | runs the unit tests, then `signoff run` on each drawn block's configuration and on the two crossing configurations side by side, then on `signoff/vco4488.toml` with every core, then prints `signoff/pending` |
| `make trim-crossings` | runs the whole trim bench at each corner of the crossing configuration |
| `make spur-transistor` | runs the whole circuit with 5 mV of 25 MHz ripple on VDD at CAP 0 and VTUNE 0.2, 0.6 and 1.0 V, at tt, ff_cold and ss_hot, with the model's figure beside each |
| `make layout-png` | renders `doc/CELL.png` from each block's GDS |

`.ci/run` installs the Debian packages it uses, checks for the tools above, calls `make test` and prints its wall and CPU time. Every simulation takes one core: command benches run theirs one at a time (`BENCH_WORKERS=1`), and each configuration gets its own share of the cores through `signoff run -j`, so that no run's time, and no time-out, depends on what the other configurations are doing. No configuration runs at a lower priority. Each bench's `minutes` leaves at least three times its run's time on the developers' machines. `make ripple` and `make inductor` run single benches at tt.

## Pins

| Pin | Direction | Range | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | shared with the baseband logic |
| VTUNE | input | 0.2 to 1.0 V, no DC current, source impedance at most 100 Ohm at 25 MHz | tuning voltage, through Rt to the varactor well node; frequency falls as VTUNE rises |
| EN | input | 1.2 V CMOS from a kit inverter or buffer of drive 1 or more (sg13g2_inv_1, sg13g2_buf_1), asserted at least 60 us after VDD and IREF are up | steers the tail current into the pair |
| CAP[2:0] | input | 1.2 V CMOS | capacitor code, 1 adds capacitance |
| TAIL[3:0] | input | 1.2 V CMOS | tail current code, 150 uA a step from 2.4 mA |
| IREF | input | 50 uA into the pin | reference current for every mirror |
| VBVAR | input | 0.25 V, sinks 100 uA, source impedance at most 100 Ohm at 25 MHz | gate bias of the middle varactor sections, lower leg of the upper sections' taps |
| VBSW | input | 0.9 V, sources up to 0.31 mA, source impedance at most 100 Ohm at 25 MHz | off-switch drain bias, upper leg of the upper sections' taps |
| VBBUF | input | 0.8 V, sinks up to 13 uA | lower leg of the buffer gate-bias divider, whose upper leg is VDD |
| LOP, LON | output | common mode set by the loop | to the mixer quad's gates |

The tail's steering line couples into EN at each edge, and a weaker pull-up, such as a NOR gate's, lets EN rise past the 1.5 V device rating at 1.32 V.

Supply rejection relies on equal time constants at the varactor gates (Rg Cc) and at the well (Rt Ct), and the source impedance of VTUNE, VBVAR and VBSW adds to Rt and Rg. The matched time constant is centred on 50 Ohm of VTUNE source, and the ripple bench holds the varactors' share of a 25 MHz supply ripple at both ends of the allowed range (0 and 100 Ohm) and with VTUNE driven from a second-order loop filter (100 pF at the pin in parallel with 5 kOhm and 1 nF, 64 Ohm at 25 MHz). A PLL's loop filter meets the rule when the capacitor directly at the pin is 64 pF or more. The tail's gate-line filter settles about 60 us after power-up, which sets the delay before EN.

## Trim

The production trim is the Python package `trim`. It reads tester readings, one line each of the capacitor code with the frequency at VTUNE = 0.6 V and of the tail code with the macro's supply current, and picks the capacitor code nearest 4488 MHz (ties to the lower code), then the lowest tail code whose current reaches the target. Any missing, repeated, non-numeric, non-finite or out-of-range reading, a reading against its codes' order (frequency must fall as the capacitor code rises, current must rise with the tail code, within 2 MHz and 0.02 mA of the tester's repeatability), and a target that no code reaches, stops it with an error that names the reading.

```
python3 -m trim readings.csv --target-ma 7.4
```

The trim bench simulates the readings at each corner with stepped-code transients, with each tail code read 3 to 6 ns after its step, before the supply current settles. It applies the same procedure with a target of 7.4 mA (tail code 8 at tt on the schematic) and measures the tuning ends, pushing, start-up and power at the chosen codes. Pushing is the larger secant over 1.08 to 1.2 V and 1.2 to 1.32 V, with the frequency read 20 to 30 ns after enable, before it settles. The settled slope and the slope over a narrower supply step were not measured and can be larger.

## Model

`models/vco4488.va` is a Verilog-A model of the whole macro. It has no events, and it decodes every code bit with a tanh around VDD/2, so nothing in it switches. Its frequency comes from the tank, f = 1 / (2 pi sqrt(L C)), with the differential capacitance

C = cfixed + cbank(CAP) + (C_low + C_mid + C_up) / 2 + clarge + csupply (VDD - vnominal) + cdrain (off units / 7) v_drain + cswing h

Each varactor section adds, a side, its coupler in series with its gate's load to ground and its varactor, C_k = cc (cp + C_v) / (cc + cp + C_v). The varactor's C-V curve is cmin + swing (1 + tanh((v - threshold) / width)) / 2 at the voltage v of the well above the gate, averaged over one carrier cycle of the varactor's share of the tank's swing as the fundamental current weighs it. The tank's swing is tankfit (I / ifit)^exponent (1 + asupply (VDD - vnominal)), scaled by the tank's loss at code 0 over its loss at the present code (gtank and gbit0 to gbit2), where I is the tail current of the TAIL code at the present supply.

The model integrates only the excess phase against a fixed carrier (fcarrier), because a phase that grows to 1e5 rad loses its precision at ngspice's relative tolerance. LOP - LON is lofit (I / ifit)^loexponent (1 + losupply (VDD - vnominal)) cos(2 pi fcarrier t + phase). The excess phase, the frequency in GHz and the LO amplitude are also internal nodes (phase, frequency, envelope) that a bench can read.

| Port | Use |
|---|---|
| VDD, VSS | supply, static and rippling |
| VTUNE | tuning voltage, through the well's time constant |
| CAP2 to CAP0, TAIL3 to TAIL0 | codes, decoded at VDD/2 |
| LOP, LON | differential LO |

The supply reaches the frequency through internal nodes. Each section's gates (both sides in parallel) are a node with its bias resistor to the reference, its coupler to the tank, whose common mode is VDD, and its load to ground, and the varactors join them to the well node. The well is fed from the VTUNE port through rwell and returned to VDD through cwell, so VTUNE carries the well's current and the source that drives it, placed in the netlist around the instance, adds to the well's time constant as on the chip. Between the gates and the well, each varactor holds the charge of its C-V curve averaged over the carrier cycle in time. A change of the tank's swing therefore moves the gate and well bias until their resistors restore it, on the same 14 ns scale as the supply ripple. The transistors' frequency after a 20 mV supply step at code 7 moves much further than the varactors' held charge gives, so the rest is taken as a held swing of its own, h, which follows the relative change of swing at once and relaxes with the low section's gate time constant (tauswing). Its size (cswing) is fitted to that step, and where it is held in the circuit has not been found. At tt it is the largest supply path at 25 MHz, because the tank's swing follows VDD by about 17 % a volt there. The bank's off drains follow the tank above their bias corner, and the supply moves the tail current (isupply), the swing (asupply) and the small-signal tank capacitance (csupply) at every frequency.

The model bench fits every parameter at each corner from runs of the whole circuit (`cells/vco4488.sp` with the corner's netlists of the blocks), so that a wiring slip at the top level reaches the model too. Capacitances are read from the tank's differential admittance at 4488 MHz, less that of the inductor model at the same frequency, except the bank's, which come from each code's own small-signal resonance with the inductor model. Each section's share of the tank's swing is the differential voltage of its gates over the tank's at 4488 MHz.

| Parameter | Source |
|---|---|
| inductance, and the inductor's own capacitance in cfixed | AC of the inductor model from 3.6 to 5.4 GHz, least squares |
| cbit0 to cbit2 | the small-signal resonance at the eight codes, VTUNE 0.6 V, from an AC sweep of 3.8 to 5.4 GHz |
| cfixed, cclow, ccmid, ccup | the tank at code 0 with VTUNE from 0.1 to 1.1 V and each section's share of the tank's swing at every point, least squares |
| couplinglow, couplingmid, couplingup | that share at 0.6 V |
| cmin plus cp, the three swings, threshold, width | each section's own C-V curve from the same sweep, the coupler times (1 / share - 1), each gate's reference from the operating point |
| rglow, rgmid, rgup, cplow, cpmid, cpup | each gate's ripple at 25 MHz from VDD, against the tank's and the well's, 100 Ohm on VTUNE |
| rwell, cwell | the core's rppd between VTUNE and the well and its cap_cmim between the well and VDD, read from the simulated netlist and measured alone at the corner, then checked against the well's own ripple at 25 MHz |
| cdrain, gaindrain, taudrain | the tank with VBSW 50 mV higher, and the AC current in VBSW from VDD at 25 MHz, each at code 0 less code 7 |
| csupply, isupply | the tank and the tail current with VDD 20 mV higher |
| itailbase, itail0 to itail3 | operating points at the sixteen tail codes |
| gtank, gbit0 to gbit2 | the tank's conductance with the pair off, at each code's resonance |
| clarge | the transistor transient at code 0, the one large-signal correction of frequency |
| tankfit, lofit | the transistor transient's tank and LO swing at code 0 |
| asupply, losupply | the same at code 7, 4 to 10 ns after VDD steps up by 20 mV, less what the tail current gives |
| exponent, loexponent | the same with TAIL 12 in place of 8 at the raised supply |
| tauswing, cswing | the low section's gate time constant, and the transistors' frequency 4 to 10 ns after the supply step, less the model's own for the same step |

The bench runs one stepped-code transient of the whole circuit with the trim bench's rig and timing (CAP 0 to 7 at TAIL 8 and 0.6 V, 10 ns a code, then VDD 20 mV higher, then TAIL 12, both at CAP 7), and reads each frequency from zero crossings of LOP - LON over the last 6 ns of its step. It then runs the model in ngspice: a DC sweep of VTUNE for every code, a transient of the eight codes read from zero crossings as on the transistors, and the 5 mV, 25 MHz ripple on VDD at every code, at VTUNE 0.2, 0.4, 0.6, 0.8 and 1.0 V, with 0 and 100 Ohm of VTUNE source (80 instances, each with its carrier at its own VTUNE). The spur is the larger sideband of the FM and AM tones at 25 MHz in the model's excess phase and amplitude, at the worst code, VTUNE and source, which the bench prints beside the worst at each VTUNE. The bench writes `tuning.csv` (VTUNE 0.2 to 1.0 V for every code), `codes.csv` (transistors against model), `spur.csv` (every ripple case) and `parameters.csv` into its run folder for the datasheet.

The model's figures at each corner (worst error at 0.6 V, the spur over the tuning range, the drawn well network) are in the results above and in doc/notes/spur-tuning-range.md, doc/notes/model-well-network.md and doc/notes/model-held-swing.md.

When a code turns bank units off, their drains recharge towards VBSW through their 61 kOhm bias resistors with a time constant near 21 ns, so the stepped transient reads those codes a little low. This is the largest part of the model's error, at code 4 at three of the four corners.

The configuration plants a circuit fault that the model must catch (`tests/faults/well_return_single.patch`). The well's return is one cap_cmim in place of three, in the core's netlist and its layout alike, so the well's time constant falls to a third of the gates'. The fault is rebuilt with `make layout osdi`, and the model's spur rises to -30.0 dBc at tt and -28.6 dBc at ff_cold, with 0.35 and 0.36 of the ripple across the varactors (`signoff sim` on a patched copy, extracted).

## Benches

| Bench | Kind | Figures |
|---|---|---|
| function | deck | freq_mhz, lo_vppd at CAP 4, TAIL 8, VTUNE 0.6 V, whole circuit from EN |
| trim | command, `benches/trim_bench.py` | readings, chosen codes, f(0.2), f(0.6), f(1.0) for every code, margins, pushing, start-up from 1 mV and 0.1 mV, power itemised |
| pushing | deck | frequency at 1.08, 1.2 and 1.32 V and pushing at the codes given by the corner's trim_cap and trim_tail |
| stress | command, `benches/stress_bench.py` | max_terminal_v over all six terminal pairs of every lv device of the simulated netlist and of the bench quad, at CAP 0, TAIL 15, VTUNE 0.2 and 1.0 V, with the worst device, pair and VTUNE |
| bleed | deck | bleed_error_pct, switch_source_v, gm_vds_v, lo_vppd, gm_current_ma with the quad loaded, 12 mismatch samples a corner, read over 40 LO cycles from 170 ns, or from 310 ns when the bleed still moves between two early windows (window_ns, settling_pct) |
| bleed_idle | deck | bleed error and switch-source voltage with EN low, the low end of the bleed bench's sweep over TAIL 0, 8 and 15 at tt |
| pn | command, `benches/pn_bench.py` | pn_1mhz_dbc_hz, an estimate, at the codes that the trim picks at the corner, the worse of VTUNE 0.6 V and the steepest point of the oscillating tank's tuning curve (pn_vtune_v), and every term at both points (mid_ and steep_: tank, Rg, Rt, VTUNE, VBVAR and VBSW sources, tail, tail filter) |
| cmloop | deck | phase_margin_deg, loop_gain_db, unity_gain_mhz by loop break, worse of the two ends of the bias node's range |
| pair | deck | the pair's net negative conductance at balance against the unbiased tank's, read from the tank's admittance, and the start-up ratio |
| ripple | deck | the varactors' share of 25 MHz supply ripple at 0 and 100 Ohm of VTUNE source and with VTUNE driven from a second-order loop filter, and the same in MHz/V through the bench's own tuning slope |
| inductor | deck | the inductor model's Q, inductance and parallel resistance at 4.5 GHz |
| model | command, `benches/model_bench.py` | freq_error_pct, and spur_dbc over every code, VTUNE 0.2 to 1.0 V and both source ends with its code, VTUNE and source, of the Verilog-A model fitted at the corner, and the figures behind them |
| spur | command, `benches/spur_bench.py`, outside CI | sidebands of a 5 mV, 25 MHz supply ripple on the LO at CAP 0 and VTUNE 0.2, 0.6 and 1.0 V behind 100 Ohm, their FM and AM parts, the same run without ripple as the floor, and the model's figure at each point |
| bank, tail, buffer, core | decks | each drawn block's own row (switch Q, current at code 8, gain into the quad, tank capacitance a side) |

The phase-noise figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the bench takes Leeson's tank term with a noise factor from `.noise` at the pair's balance point, and each bias resistor's FM term from `.noise` at 1 MHz times the measured slope of its own varactor section.

## Crossings

`signoff/vco4488_crossings.toml` runs function, stress, cmloop, ripple, bleed_idle, pushing and the buffer bench at five crossings of the transistor, passive, supply and temperature corners, those that failed or came within 20 % of a limit in single runs of the first circuit: ss, bcs, -40 C, 1.08 V (ss_bcs_cold), ff, wcs, 85 C, 1.08 V (ff_wcs_hot), ff, bcs, 85 C, 1.08 V (ff_hot_low), fs, typical, 85 C, 1.08 V (fs_hot) and ss, wcs, -40 C, 1.32 V (ss_cold_high). Its pushing row uses the codes that the trim bench chose at each crossing on the schematic (the corners' trim_cap and trim_tail). A configuration holds at most five corners, so the crossing where the buffer pair's gate to bulk was found at 1.52 V, ss, bcs, -40 C, 1.32 V, has a configuration of its own (`signoff/vco4488_crossings_high.toml`) with the stress and LO rows. `make trim-crossings` runs the whole trim bench at the five crossings; it has not been run on the present design. The figures of both configurations are in the results above.

## Repository

| Folder | Holds |
|---|---|
| cells/ | one subcircuit a file, the top level `vco4488.sp` and the inductor model `vco4488_ind.sp` |
| models/ | the Verilog-A model of the macro |
| benches/ | the decks, the bench load `mixer_quad.sp`, the shared rig and the command benches with their measurement code |
| trim/ | the production trim procedure |
| layout/ | the Magic script that draws the blocks and the scripts that finish, extract and plot their GDS |
| signoff/ | `vco4488.toml`, the locked `vco4488.limits.toml`, `vco4488_crossings.toml`, one configuration for each drawn block and `pending` |
| tests/ | unit tests, `cases/` (reading sets written here) and `faults/` (planted bugs) |
| doc/ | `design_review.rst`, `notes/` (one design failure a file) and a PNG of each drawn block |

The inductor is a lumped model of ideal elements, because the PDK has no inductor model. Its series resistance carries the TopMetal2 temperature coefficient of the SG13G2 process specification (section 2.13).

## Layout

`make layout` runs `layout/vco4488.tcl` in Magic, which draws each block from the PDK's device generators into `build/gds/`. `layout/finish_gds.py` then adds EXTBlock (111/0) over every rppd, which Magic does not write, and `layout/extract.py` writes the netlist of every drawn block into `build/pex/`. That script takes Magic's flat extraction with every wiring capacitor, merges the fingers that share all four nets and the length into one device with the summed w, as, ad, ps and pd and ng set to the finger count, and adds the schematic's isolbox where the cell has one. The cell's `extracted` key names this netlist in the block's own configuration and in `signoff/vco4488.toml`, and every bench then simulates it, with no estimated wire loads left in the block's schematic. `make layout-png` renders `doc/CELL.png` from each GDS, so those PNGs are generated files.

| Block | Configuration | DRC | LVS | Area | Wiring capacitance | Devices simulated | `signoff run` |
|---|---|---|---|---|---|---|---|
| vco4488_bank | `signoff/vco4488_bank.toml` | clean | match, 42 devices | 10221 um2 | 1231 fF | 112 | PASS, 23 s with its fault |
| vco_tail | `signoff/vco_tail.toml` | clean | match, 33 devices | 34697 um2 | 1181 fF | 49 | PASS, 10 s |
| vco_buffer | `signoff/vco_buffer.toml` | clean | match, 16 devices | 8567 um2 | 330 fF | 21 | PASS, 10 s |
| vco4488_core | `signoff/vco4488_core.toml` | clean | open, see `signoff/pending` | 72424 um2 | 1115 fF | 40 | OPEN, the isolbox LVS item stands in `signoff/pending`, 8 s |
| vco_cmloop | `signoff/vco_cmloop.toml` | clean | open, see `signoff/pending` | 5189 um2 | 378 fF | 30 | OPEN, DRC, pex and its rows pass and the isolbox LVS item stands in `signoff/pending` |

Merging matters for more than run time. With the kit's PSP model, 36 single-finger devices of 5 um give an off drain 110 fF at 0.9 V, and one device of 36 fingers with the same summed areas and perimeters gives 75 fF, as does the schematic's device, so Magic's finger-by-finger netlist puts 47% more capacitance on an off switch's drain. The merged device, with ng and the total areas, is the form that the kit's model asks of an extractor. With the bank and the tail extracted, the function bench at tt (CAP 4, TAIL 8, 0.6 V) took 1 min 28 s on the merged netlists against 5 min 29 s on Magic's own. Magic also writes thousands of coupling capacitors under 1 fF, mostly on resistor folds and straps, and `layout/extract.py` puts each of them to VSS at both ends. That made the whole-circuit transients about five times faster for under 0.1 % of frequency. With the core, the bank, the tail and the buffer all extracted, the function bench at tt gives 4435.2 MHz and 0.873 Vppd in 36 s, against 4546.0 MHz and 0.935 Vppd in 16 s with every block on its schematic. With every block extracted, the clean-clone run of the results above gives 4434.8 MHz and 0.873 Vppd.

The bank is seven unit columns of 22 um, one unit each, with the bits in the order 2 1 2 0 2 1 2 so that every bit is centred on the middle column. A column holds a cap_cmim and a 36-finger switch a side, mirrored about the tank's axis. CAP[2:0] and VSS run on Metal4 along the axis, TP and TN on TopMetal1 across the capacitors, and VBSW on Metal3 along both outer edges. Each 120 um drain-bias rppd is folded into six 20 um segments in series, which LVS merges into one. The bank bench (`benches/bank.sp`) drives TP and TN through 50 Ohm a side with every bit on and then off.

| Bank, extracted | tt | ss_hot | ff_cold | schematic, tt |
|---|---|---|---|---|
| Q with every bit on, 4488 MHz | 61.8 | 41.0 | 84.8 | 61.7 |
| step of one unit, a side | 0.096 pF | 0.109 pF | 0.083 pF | 0.102 pF |

The tail's mirror units are drawn as three rows, switches at the bottom, mirror devices in the middle and cascodes on top, with each unit a finger of 4 um in every row. The rows are cut into segments in the order base, bit 3, base, bit 3, bit 2, bit 1, then bit 0 and the reference unit at the middle, then the same order mirrored, with a two-finger dummy at each end. Every group other than bit 0 and the reference is therefore centred on the middle, and those two sit beside it. Each channel between rows carries one Metal3 track for each net that the rows share, and each segment reaches its tracks through Metal4 stubs. Substrate strips under the channels and the dummies' Metal4 spines carry VSS. The steering pair, the enable inverters and the two reference resistors stand in one row above the array, and the three capacitors to its right. The devices, resistors and capacitors of that row are lists in the script. The gate-line filter is one more list. Its 500 kOhm rppd is folded into 15 segments of 64 um in series over the upper row, which LVS merges into one, and its 20 pF are three cap_cmim of 66.4 um in a row over the whole block, because the kit allows 5625 um2 for one MIM device. The mirror row's gate bar is cut on both sides of the reference unit, so the reference mirror device stays on NB and every output unit's gate reaches NF through its own upper track. The steering switch to the pair is 64 fingers, twice its first size, because with 32 its drop pushed the output cascodes into triode at 1.08 V and 85 C and the tail current followed VDD by 20 % a volt there (doc/notes/tail-steering-headroom.md). The tail bench (`benches/tail.sp`) holds the output at 0.45 V and gives 3.53 mA at code 8 at tt (3.48 at ss_hot, 3.54 at ff_cold, extracted, single runs with the wider switch), with codes 0 and 15 at 0.67 and 1.29 times code 8 at ss_hot.

The buffer is mirrored about its vertical axis. Its tail device (56 fingers of 4 um) is the bottom row, with a two-finger dummy at each end, and the input pair is the row above it, drawn in the order dummy A B B A dummy with 24 fingers of 2 um a segment, where A is xmp and B is xmn. The pair has gate contacts at its bottom end only, beside the sources, and its drain and source straps on Metal3 keep 0.7 um apart. Metal3 tracks above the pair carry the gates, drains and bias nets, each only as far as the taps of its own net, with gb, LOBIAS and VDD between the two gate tracks and between the two drain tracks. Above the tracks stand the loads, the LO bias resistors and the gate-bias resistors, and above those the output couplers (inner) and the input couplers (outer), with every left-side element the mirror image of its right-side twin.

The gate-bias level (xrtop, xrbot and xmsink) stands outside the rows and tracks of the pair, so that gb adds no wire beside a gate or drain track. The gb track spans the block, and at each end a Metal4 column drops from the gate-bias resistor's outer head past the ends of the other tracks. On the left it also rises to xrtop, which lies above that resistor, and falls to xrbot, folded into four segments of 25 um in series in the lower left corner, which LVS merges into one. VBBUF enters there at the left edge. On the right the column falls to xmsink, which stands beside the tail row on the extended NB and VSS tracks. VDD reaches xrtop on a Metal3 line above the resistor row, taken from the loads' heads, and the line is drawn on both sides so that the couplers' drops to the gates and drains each cross it once. Those crossings add about 0.1 fF to each gate and drain. The buffer bench (`benches/buffer.sp`) drives TP and TN at VDD through 50 Ohm a side, takes NB from a vco_tail at code 8 and loads LOP and LON with the mixer quad and 21 fF of replica gate and wire.

| Buffer gain, TP-TN to LOP-LON at 4488 MHz | tt | ss_hot | ff_cold |
|---|---|---|---|
| extracted, gate level 0.32 V under VDD, 310 Ohm loads | 1.371 | 1.209 | 1.478 |
| extracted, gate level 0.22 V under VDD, 270 Ohm loads (before) | 1.331 | 1.225 | 1.417 |

The gate level came down from 0.22 to 0.32 V under VDD, and the loads grew to about 310 Ohm to keep the gain, because the pair's gate to bulk reached 1.52 V at ss, bcs passives, -40 C and 1.32 V (doc/notes/buffer-gate-stress.md). The figures are single `signoff sim` runs of the buffer bench.

The isolbox pair is drawn inside the core, which holds it as a subcell, and has no configuration of its own. The script also writes it as a cell (`vco4488_pair`), which `layout/extract.py` matches against `layout/vco4488_pair.sp` and `make layout-png` renders. It is drawn in the order dummy A B B A dummy, with 9 fingers of 5 um a segment. The isolbox is 50 by 20 um, as in the core's schematic, and its p-well is tapped by a ring onto TAIL. TP and TN run on Metal4 along the row and swap rows at the axis, so that each is the row next to the TAIL strap for exactly half of the pair. In the gap at the axis TP steps up on Metal4 and TN crosses over it on Metal5 along the mirror-image path. Each gate reaches the opposite bus over a Metal5 jumper of the same shape. Magic has no isolbox device, so `layout/extract.py` adds the schematic's isolbox sized from the drawn NBuLay, and checks that every nfet's bulk is the isolbox's p-well net. Extracted, TP and TN each carry 24.06 and 24.03 fF to TAIL and 15 fF to each other. Before the twist, TP ran next to the TAIL strap along the whole row and carried 0.70 fF more to TAIL than TN. The tail node's step at the enable edge then seeded the tank with a few tenths of a millivolt, and the start-up seed row read 0.59 (doc/notes/startup-seed-extracted.md).

The core is drawn about a vertical axis, with TP on the left and TN on the right. The isolbox pair stands at the foot of the axis, and two Metal5 straps take TP and TN from its buses up to the tank buses, with the inductor's landing pads on TopMetal2 over the straps. The two fixed capacitors bridge the straps, one above the other with their plates facing opposite ways. Above them are the device row, a channel of Metal3 tracks (VSS, VTUNE, VBVAR, the well node, VDD, VBSW and a gate row) and the Metal5 tank buses, and the couplers stand above the buses. Each coupler's top plate reaches its bus through the Metal5 island beside it, and its bottom plate drops from its tab to the section's gate track, so the bottom plate's load to the substrate is on the varactor gate and not on the tank (the schematic's couplers take the tank node first for that reason). Every varactor section is a column on each side, mirrored about the axis, holding its varactor, gate shunt capacitor and bias resistors in the device row and its coupler above, in the order low, middle, high from the axis outward. The sections are one list in the script (name, varactor size, coupler, shunt, and each bias resistor with its far net), so a change in their number or size changes no drawing code. A section without a shunt is drawn without one, a bias resistor longer than 60 um is folded into an odd number of segments in series, and the gate row is cut into one piece for each section and side. The gate nets and the well node are labelled with their schematic names (gatelp to gateun, well), so benches that probe them reach them in the extracted netlist too. The pair's devices are renumbered there, so `benches/pair.sp` reads no device. It takes the pair's conductance from the tank's differential admittance at its peak, with the pair biased and then unbiased, and therefore runs on the extracted core. The three Rt resistors are stacked on the axis, one Ct stands on the axis and the other two at the outer ends.

| Varactor section | Varactor a side | Gate bias | Coupler | Gate shunt | Coupler bottom plate on the gate, extracted |
|---|---|---|---|---|---|
| low | 120 um, 24 fingers | 3.36 kOhm to VSS | 52.6 um | 5.6 um | 16.4 fF |
| middle | 20 um, 4 fingers | 14.2 kOhm to VBVAR, 3 segments | 25 um | none | 2.7 fF |
| high | 120 um, 24 fingers | 7 kOhm to VBSW, 6 kOhm to VBVAR | 52.6 um | 5.14 um | 16.3 fF |

The core bench (`benches/core.sp`) drives TP and TN in antiphase at VDD through 10 Ohm a side, with VTUNE at 0.6 V, VBVAR and VBSW behind 100 Ohm and the pair biased by 3.6 mA on TAIL, and reads the tank capacitance a side at 4488 MHz.

| Core, capacitance a side | tt | ss_hot | ff_cold |
|---|---|---|---|
| extracted | 1432.5 fF | 1409.9 fF | 1447.6 fF |
| schematic | 1372.6 fF | 1332.1 fF | 1393.0 fF |

The two sides differ by 0.63 fF at most extracted (ss_hot), and the extracted rows come from the clean-clone run of the results above. Each tank node carries about 43 fF to VSS, mostly its Metal5 bus and strap, 25 fF to TAIL and 17 fF to the other side. With the couplers' bottom plates on the tank, the same drawing put 77 fF on each tank node to VSS. The extracted well node carries 34 fF to VSS. The varactors' n-well junctions to the substrate are not in the device model, and that figure suggests that the wiring extraction leaves them out too. The schematic once gave the well 155 fF for wiring and junctions together, which is small against 8.4 pF of Ct.

With the core, the bank and the tail extracted, the ripple bench at tt (no mismatch) gives the following. It took 9 min 42 s against 20 s on the schematics before the small coupling capacitors were grounded in the extraction, and 46 s after (0.0140 and 0.0151, 10.4 and 11.3 MHz/V).

| Ripple bench, tt | Share, 100 Ohm | Share, 0 Ohm | Tuning slope | MHz/V, 100 Ohm | MHz/V, 0 Ohm |
|---|---|---|---|---|---|
| extracted | 0.0139 | 0.0150 | 745 MHz/V | 10.4 | 11.2 |
| schematic | 0.0126 | 0.0126 | 899 MHz/V | 11.4 | 11.3 |

The loop is drawn in rows, lowest first: the switch, mirror and cascode rows of its two current sources, the OTA's input pair, the OTA's PMOS mirror and the bias PMOS (xmsrc, 72 fingers), with the Miller capacitor and the folded LOBIAS sink resistor on top. Each current source row holds the reference branch's four segments and the replica branch's two in the order r g r r g r, common-centroid, with two fingers of 4 um a segment, and the OTA's tail device is one long finger to the right of the rows. The input pair and the PMOS mirror are each drawn in the order A B B A with four fingers of 4 um a segment, where A is xminp and xmmd and B is xminn and xmmo. The matched resistors stand in five lines of w = 1 um to the right of the current sources, the bleed line (xrbleedt then xrbleedb) in the middle and the reference branch's four strips (xrreft1 to xrreft4 then xrrefb1 to xrrefb4), two above and two below it, with the same orientation and their VDD ends on one Metal4 column. The four ft taps share one Metal4 column and the four rf ends another. The reference runs eight tail units (400 uA) through four strips of the replica's geometry, because the threshold of its unit was one of the two largest terms of the bleed row's spread, and a single wider line would not hold the ratio at exactly four (doc/notes/bleed-reference-unit.md).

The replica pair is one generated device of eight fingers of 2 um with separate gates, in the order A B B A A B B A, where A is xrswp on LOP and B is xrswn on LON. The A gates are joined by a Metal3 bar over their top contacts and the B gates by one under their bottom contacts. It sits in an isolbox of 12 by 6 um, as in the schematic, with its p-well tapped at both ends onto rs and its ring on VDD. `layout/extract.py` adds the isolbox as it does for the core, and accepts an nfet whose bulk is either the isolbox's p-well or the substrate. The inner nets rs, rd, rt, ft, rf, ot, od and ctl are labelled with their schematic names, so the stress bench's probes reach them in the extracted netlist. The schematic's estimated wire loads were removed, because LVS refuses them as ideal elements.

The block's own row (`benches/cmloop_block.sp`) closes the loop through a vco_buffer's LO bias resistors into the mixer quad with EN low, takes NB and NC from a vco_tail at code 8, and compares the replica's bleed drop with the reference drop. The loop-break bench of the whole configuration gives the margin and gain.

| Loop, extracted | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| bleed drop against the reference | -0.064 % | not run | -0.203 % | 0.109 % |
| phase margin, worse end | 69.3 deg | 64.7 deg | 71.5 deg | 65.4 deg |
| open-loop gain, worse end | 46.0 dB | 48.4 dB | 43.7 dB | 47.5 dB |

All from the clean-clone CI run of the results above. The loop's own configuration ends SIGNOFF OPEN in CI, with DRC, its extraction and its rows met and its LVS in `signoff/pending` as the core's is. At the crossing ss, bcs, -40 C, 1.08 V the extracted loop gives 20.6 dB of gain and a margin of 65.8 deg, and the EN-low bleed error is 1.71 % at worst over the five crossings (ff, wcs, 85 C, 1.08 V).

The bank's configuration plants a layout fault (`tests/faults/bank_bias_via_unmirrored.patch`), a drain-bias via drawn without its mirror, which leaves every TN-side drain of the bank without its bias resistor. LVS catches it.

## Open items

Everything not met or not built yet is listed in `signoff/pending`, which CI prints. The specification's spur row misses -45 dBc at the low end of the tuning range, on the model and on the transistors at ss_hot, after one design attempt, so no release can be cut. The LVS of the core and of the loop stands as a 'tool:' row, because signoff's schematic reader does not know the kit's isolbox. At the crossings, the loop's gain with EN low at ss, bcs, -40 C, 1.08 V and the buffer's gain at two hot crossings miss their own budgets. The design-review findings that come with the drawn macro and the three bands (AR6 to AR11, PR1 to PR4), the 3960 and 3432 MHz instances and the loop dividers are listed there as parts not built yet. The CPU time of CI and each bench, against the main that this work started from, is in doc/notes/ci-cpu-ledger.md.

The macro holds no clocked logic. EN and the trim codes drive transistor switches and the enable inverters, so there is no logic bench, reset test or OpenROAD flow.
