# Varactor sections and their gate bias

Each varactor is split into three sections a side, and every section's gate is biased from a fixed reference, so VTUNE reaches only the well through Rt and draws no DC current beyond the well's leakage. The low section (120 um) has its gate on VSS, the middle section (20 um) has its gate on VBVAR, and the high section (120 um) has its gate on a 0.55 V tap of a 7 kOhm and 6 kOhm rppd divider between VBSW and VBVAR. Their C-V steps are centred near VTUNE 0.35, 0.6 and 0.9 V at tt and overlap, so the secant slope stays between about 640 and 760 MHz/V from 0.2 to 1.0 V (tuning transients of the whole circuit at tt, CAP 4, TAIL 8, schematic). Every section has its own coupler and its own bias resistance, and the tap's Thevenin resistance (3.23 kOhm) is the high section's Rg.

| Section | Width a side | Gate | Rg | Coupler | Slope at 0.6 V, tt | Slope at 0.6 V, ss_hot |
|---|---|---|---|---|---|---|
| low | 120 um | VSS | 3.36 kOhm | 4.15 pF | 414 MHz/V | 349 MHz/V |
| middle | 20 um | VBVAR | 14.2 kOhm | 0.94 pF | 124 MHz/V | 131 MHz/V |
| high | 120 um | 0.55 V tap | 3.23 kOhm | 4.15 pF | 138 MHz/V | 46 MHz/V |
| all | | | | | 676 MHz/V | 526 MHz/V |

The slopes come from the phase-noise bench, which moves each section's gates with a small DC current and reads the low section's share as what the VTUNE slope leaves over. The bench gives -109.1 dBc/Hz at tt and -108.75 dBc/Hz at ss_hot (schematic), against -107.1 and -106.6 with the previous split.

The taps draw 0.65 V / 13 kOhm a side from VBSW into VBVAR, 100 uA for both sides, and with 100 Ohm on each pin VBSW falls and VBVAR rises by 10 mV. VBSW also feeds the bank's off-drain resistors, 15 uA for each drain of a unit that is on, so it sources up to about 0.31 mA at CAP 7 and the high gates move by about 10 mV across the codes. The trim readings include that shift. VBSW's 100 Ohm is a term of the phase-noise bench (-144.7 dBc/Hz at tt).

## Earlier split from VTUNE

The first split put the upper section's gate at the midpoint of VTUNE and VBVAR through two 3.3 kOhm rppd. It lowered the slope at 0.6 V from about 1500 to 620 to 760 MHz/V, but each divider drew (VTUNE - VBVAR) / 6.6 kOhm from VTUNE, 227 uA for both sides at 1.0 V. VTUNE is driven by a charge pump and loop filter that cannot source DC current, so that version was replaced. It had been assumed that a bias above VBVAR could come only from VTUNE or VDD, which overlooked VBSW (0.9 V) and VBBUF (0.8 V). VBSW was chosen because it already loads the tank's own cells in every bench, while VBBUF carries the buffer's gate resistors.

A fit of the small-signal C-V averaged over the gate swing set the widths, but its fixed capacitance was 10% off and the first cut put CAP 4 at 4386 MHz at 0.6 V (tt, schematic transient). The fixed capacitors were cut from 60 fF to 33 fF each, which gives 4465 MHz.
