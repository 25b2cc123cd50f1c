# Phase-noise bench: one noise analysis per deck

The first cut of the phase-noise bench ran two `noise` analyses in one control block, the differential current at the carrier and then the common-mode current at 1 MHz, and wrote each one's `noise1` plot to a rawfile. After the second analysis the plot list still held only `noise1` and `noise2`, and `noise1` still held the first analysis, so it would have been written again as the tail's noise. Only the missing `noise3` name made the run fail. Each `noise` analysis now runs in its own deck and writes the `noise1` plot of that deck.

The same rawfiles showed two more traps for anyone who reads them. Part names of a device can hold spaces (`nr1_body thermal noise`), and a PSP device lists two parts under the one name `_flicker`. The bench therefore reads a name as everything between the index and the type, keeps only each device's total, and checks that the totals add up to `onoise_spectrum` before it groups them into terms.

A `noise` analysis also needs an AC value on its input source, which the bench reference sources lack, so the bench gives VTUNE `ac 1` in the noise deck and adds zero-current test sources at the tank and tail nodes.
