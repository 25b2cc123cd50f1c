# vco4488

vco4488 is a 4488 MHz LC oscillator hard macro in IHP SG13G2 for the band-3 local oscillator of a multiband OFDM UWB receiver, with its production trim. It runs from the 1.2 V supply that it shares with the baseband logic, so its main figure is frequency pushing, which must stay at or below 30 MHz/V. A cross-coupled NMOS pair in an isolated p-well drives a centre-tapped inductor whose centre tap is on VDD. Every element that hangs on the tank is biased so that a supply change moves no voltage across it, and a differential buffer, AC-coupled from the tank, drives the gates of the radio's mixer quad. A common-mode loop sets the buffer's output so that the mixer's bleed resistor carries its nominal current under LO swing.

```
             VDD (centre tap)
                |
        [lumped inductor, 1.0 nH diff, Q 10]
           TP   |            |   TN
   +------------+------------+------------+
   | vco4488_core  pair in isolbox,       |<-- VTUNE, VBVAR
   |               varactors, matched bias|
   | vco4488_bank  3-bit MIM bank         |<-- CAP[2:0], VBSW
   +-----------------+--------------------+
                     | TAIL
   vco_tail  cascoded mirror, 4-bit trim  <-- IREF, TAIL[3:0], EN
   TP,TN --> vco_buffer --> LOP, LON --> mixer quad (bench load)
                  ^           |
   vco_cmloop  5T OTA <-- replica pair on LOP/LON and replica bleed resistor
```

## Results

Every figure below is from the schematic (no layout is drawn yet) and comes from `signoff run signoff/vco4488.toml` as CI runs it, with the worst corner named. The model rows have no figure yet. The binding rows are the specification's; the rows marked "own" are the project's from its design review.

RESULTS_TABLE

Itemised power at ss_hot from the same run's trim bench: RESULTS_POWER

## Setting up and running

The project needs ngspice, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with venv, and the sign-off command `signoff`, which is a tool this project needs and does not contain. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | runs the whole circuit at tt (the function bench, then the trim bench with its rows) and prints its figures |
| `make test` | runs the unit tests, then `signoff run` on `signoff/vco4488.toml`, then prints `signoff/pending` |

`.ci/run` installs the Debian packages it uses and calls `make test`. `make ripple` and `make inductor` run single benches at tt.

## Pins

| Pin | Direction | Range | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | shared with the baseband logic |
| VTUNE | input | 0.2 to 1.0 V, source impedance at most 100 Ohm at 25 MHz | tuning voltage, through Rt to the varactor well node |
| EN | input | 1.2 V CMOS | steers the tail current into the pair |
| CAP[2:0] | input | 1.2 V CMOS | capacitor code, 1 adds capacitance |
| TAIL[3:0] | input | 1.2 V CMOS | tail current code, 150 uA a step from 2.4 mA |
| IREF | input | 50 uA into the pin | reference current for every mirror |
| VBVAR | input | 0.25 V, source impedance at most 100 Ohm at 25 MHz | varactor gate bias through Rg |
| VBSW | input | 0.9 V | off-switch drain bias |
| VBBUF | input | 0.8 V | buffer gate bias |
| LOP, LON | output | common mode set by the loop | to the mixer quad's gates |

Supply rejection relies on equal time constants at the varactor's gate (Rg Cc) and well (Rt Ct), and the source impedance of VTUNE and VBVAR adds to Rt and Rg. Rt and Rg are sized with the benches' 100 Ohm sources. The ripple bench holds the varactor's share of a 25 MHz supply ripple under 0.05 at both ends of the VTUNE range (0 and 100 Ohm).

## Trim

The production trim is the Python package `trim`. It reads tester readings, one line each of the capacitor code with the frequency at VTUNE = 0.6 V and of the tail code with the macro's supply current, and picks the capacitor code nearest 4488 MHz (ties to the lower code), then the lowest tail code whose current reaches the target. Any missing, repeated, non-numeric, non-finite or out-of-range reading, and a target that no code reaches, stops it with an error that names the reading.

```
python3 -m trim readings.csv --target-ma 6.0
```

The trim bench simulates the readings at each corner with stepped-code transients, applies the same procedure with a target of 6.0 mA (about tail code 8 at tt), and measures the tuning ends, pushing over 1.08, 1.2 and 1.32 V, start-up and power at the chosen codes.

## Benches

| Bench | Kind | Figures |
|---|---|---|
| function | deck | freq_mhz, lo_vppd at CAP 4, TAIL 8, VTUNE 0.6 V, whole circuit from EN |
| trim | command, `benches/trim_bench.py` | readings, chosen codes, f(0.2), f(0.6), f(1.0) for every code, margins, pushing, start-up from 1 mV and 0.1 mV, power itemised |
| stress | deck | max_terminal_v over the pair, varactors, bank switches and buffer input at CAP 0, TAIL 15, VTUNE 0.2 and 1.0 V |
| bleed | deck | bleed_error_pct, switch_source_v, gm_vds_v, lo_vppd with the quad loaded, 12 mismatch samples a corner |
| bleed_swing | deck | bleed error with EN low and at TAIL 0, 8 and 15 |
| pn | command, `benches/pn_bench.py` | pn_1mhz_dbc_hz, an estimate, and its terms (tank, Rg, Rt, VTUNE source, VBVAR source, tail) |
| cmloop | deck | phase_margin_deg, loop_gain_db, unity_gain_mhz by loop break |
| pair | deck | the pair's gm, gm/Id and capacitance per tank node at balance, and the start-up ratio |
| ripple | deck | the varactor's share of 25 MHz supply ripple |
| inductor | deck | the inductor model's Q, inductance and parallel resistance at 4.5 GHz |

The phase-noise figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the bench takes Leeson's tank term with a noise factor from `.noise` at the pair's balance point, and each bias resistor's FM term from `.noise` at 1 MHz times the measured tuning slope.

Wall time of each bench at one corner, on this 8-core machine with other runs sharing it: BENCH_TIMES. The whole CI run took CI_TIME.

## Repository

| Folder | Holds |
|---|---|
| cells/ | one subcircuit a file, the top level `vco4488.sp` and the inductor model `vco4488_ind.sp` |
| benches/ | the decks, the bench load `mixer_quad.sp`, the shared rig and the command benches with their measurement code |
| trim/ | the production trim procedure |
| signoff/ | `vco4488.toml`, the locked `vco4488.limits.toml` and `pending` |
| tests/ | unit tests, `cases/` (reading sets written here) and `faults/` (planted bugs) |
| doc/ | `design_review.rst` and `notes/`, one design failure a file |

The inductor is a lumped model of ideal elements, because the PDK has no inductor model. Its series resistance carries the TopMetal2 temperature coefficient of the SG13G2 process specification (section 2.13).

## Open items

Everything not met or not built yet is listed in `signoff/pending`, which CI prints. The layout, the Verilog-A model, the ripple transient, the datasheet and two of the planted faults are not built, and every row is judged on the schematic.
