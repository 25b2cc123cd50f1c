# Start-up seed on the extracted circuit

The start-up seed row (own) reads 0.59 to 0.63 with the drawn blocks in, against 0.98 on the schematic. The 0.1 mV start comes out about 1.3 ns early.

A scan of the seed charge at tt (a scratch deck on the plain rig, CAP 4, TAIL 8, 0.6 V, core, bank, tail and buffer extracted, loop schematic) put the time at which the LO first reaches 0.3 V at these values.

| Seed | LO at 0.3 V |
|---|---|
| +1 mV | 4.42 ns |
| -1 mV | 4.55 ns |
| +0.1 mV | 5.32 ns |
| -0.1 mV | 5.75 ns |
| none | 5.54 ns |

With no seed at all the extracted circuit starts within 5.5 ns, and a seed of 0.1 mV moves that by only 0.2 ns either way. The circuit therefore carries an imbalance of its own that the EN edge turns into a seed of a few tenths of a millivolt, which sets the 0.1 mV case. The seed delay ratio cannot reach 0.8 while that holds. The tank-node wiring of the core, the bank and the buffer is matched within 0.2 fF, and the pair's two devices extract with equal junction areas, so the source of the imbalance is not found yet. The start-up row itself is met from the 1 mV seed and would be met with no seed.
