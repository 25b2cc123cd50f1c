# Bleed current over 10 % at one ff_cold sample

With the loop drawn and extracted, the bleed row read 10.05 % at ff_cold sample 2 against its 10 % limit, and 9.40 and 8.23 % at two more ff_cold samples (clean-clone CI run, every block extracted). The run before, with the loop on its schematic, read 7.49 % at worst.

The drawing changed the order of the devices in the netlist, so each fixed seed now draws a different set of device offsets, and the new set reaches the tail of the same distribution. The errors carry a sign by corner. Over 12 samples they average +4.0 % at ff_cold, +0.8 % at tt, -1.5 % at ss_cold and -3.0 % at ss_hot, and each corner's samples spread about 5 % either way. The 4 % at ff_cold plus the spread is what reaches the limit.

The loop sets the replica's bleed drop equal to the reference drop, so the reference current (two tail units, 100 uA) reaches the quad's bleed current one to one, while the replica pair's own offsets enter through a few millivolts on a 0.6 V drop. The reference unit's mismatch is therefore the likely main term, but no run has separated the terms yet. No fix has been made. The row stands in `signoff/pending`.
