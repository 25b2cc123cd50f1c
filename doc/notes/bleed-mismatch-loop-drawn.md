# Bleed current over 10 % at one ff_cold sample

With the loop drawn and extracted, the bleed row read 10.05 % at ff_cold sample 2 against its 10 % limit, and 9.40 and 8.23 % at two more ff_cold samples (clean-clone CI run, every block extracted). The run before, with the loop on its schematic, read 7.49 % at worst.

The loop's devices now come from its extraction, so the fixed seeds draw their offsets over a different netlist, and the samples are not the same draws as before. Without mismatch the bleed bench reads 1.17 % at tt with every block extracted and 1.00 % with every block on its schematic, so the wiring moves it little. The ff_cold nominal with the loop extracted was not run. The errors carry a sign by corner. Over 12 samples they average +4.0 % at ff_cold, +0.8 % at tt, -1.5 % at ss_cold and -3.0 % at ss_hot, and each corner's samples spread about 5 % either way. The 4 % at ff_cold plus the spread is what reaches the limit.

The loop sets the replica's bleed drop equal to the reference drop, so the reference current (two tail units, 100 uA) reaches the quad's bleed current one to one. A paired run tested how much of the spread that unit holds. With the loop on its schematic, 12 samples at ff_cold gave a bleed-current sigma of 14.6 uA (worst 7.44 %). The same run with the reference device at four times the area and the same W/L (16u/1u in place of 8u/0.5u) gave 12.7 uA. That is about a third of the variance, so the reference unit is one term among several and not the main one. Its longer channel also moved the mean by +35 %, so that change cannot stand as a fix (both runs `signoff sim` on scratch copies, other blocks extracted, 2026-12-21).

## Fix

Two causes were found. The bench quad's transconductors ran 12.6 % above their 1.0 mA at ff_cold, which put the +4 % mean there (see the note on the quad transconductor current), and an ablation of the mismatch draws showed that the thresholds of the loop's reference unit and of the tail's reference-branch unit held nearly all of the spread (see the note on the bleed reference unit). The bench mirror now holds its reference finger at the transconductors' drain voltage, and the loop's reference branch runs eight tail units in place of two, through four strips of the replica's resistor geometry. The oscillating bleed bench then read 4.63 % at ff_cold, 5.73 % at ss_hot and 6.40 % at ss_cold at worst over 12 samples (`signoff sim`, every block extracted).
