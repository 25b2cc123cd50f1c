# Bleed window after enable

The bleed bench read its 40 LO cycles from 310 ns after the enable edge, because one mismatch draw at ss_hot had its loop output on the rail with EN low and settled only about 300 ns after the edge (see the note on the loop output on its rail with EN low). Every other draw and corner had settled by 170 ns, so most of each run's time went into waiting for a draw that the row rarely holds.

The bench now pauses the transient at 181 ns and reads two windows of 40 cycles, from 140 ns and from 170 ns. When the bleed of either side moves by more than 0.3 points between them, the run resumes to 321 ns and reads from 310 ns. It prints the window it used (window_ns) and the change between the early windows (settling_pct).

| Run (bleed bench, 12 samples and the three tail codes, extracted) | Windows taken | Worst error | CPU-s a run |
|---|---|---|---|
| ss_hot, every run to 310 ns | 310 ns in 15 of 15 | 6.533 % | 68 |
| ss_hot, threshold 0.3 points | 170 ns in 15 of 15 | 6.588 % | 38 |
| ff_cold, threshold 0.3 points | 170 ns in 15 of 15 | 6.648 % | 47 |

At ss_hot the early windows moved by 0.13 to 0.21 points, while the 170 ns window read within 0.07 points of the 310 ns one in every run. A first threshold of 0.1 points sent every ss_hot run on to 310 ns. The draw that had railed read 13.7 % at 170 ns against 3.9 % settled, a change of several points between the windows. That draw no longer occurs among these 12 samples, because the quad's bias mirror added devices and with them moved every sample's draws, so the resumed branch ran only in the first trial above.
