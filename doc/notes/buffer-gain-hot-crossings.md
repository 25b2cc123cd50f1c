# Buffer gain at hot crossings

The buffer's small-signal gain from the tank to the quad's gates at 4488 MHz misses the architecture's 1.2 at three crossings at 85 C and 1.08 V: 1.10 with ff transistors and wcs passives, 1.11 with ff transistors and bcs passives, and 1.15 with fs transistors (extracted buffer bench, single runs). It is 1.225 at ss_hot and 1.33 at tt. Hot devices lose gm, and the drawn drain nets carry about 38 fF each, mostly coupling inside the pair.

The buffer limits, so the LO at the quad's gates falls less than the gain: 0.70, 0.71 and 0.74 Vppd at those crossings (function bench, every block but the loop extracted), against the specification's 0.6. The crossing configuration keeps the gain row at those corners, and it stands in the pending list with these figures.
