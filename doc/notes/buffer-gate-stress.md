# Buffer pair gate to bulk

The buffer pair's gates took their level 0.22 V under VDD and carried 0.87 of the tank swing, so at CAP 0, TAIL 15 and VTUNE 0.2 V their peak stood 1.518 V above the substrate, which is the pair's bulk, at ss transistors, bcs passives, -40 C and 1.32 V, and 1.463 V at ff_cold. The specification allows 1.5 V across any two terminals of an lv device. The stress deck read 1.369 V at ff_cold, because it probed a fixed list of nets and took the buffer's gates only against their drains.

The stress bench is now a command bench. It lists every sg13_lv_nmos and sg13_lv_pmos of the macro and of the quad from the netlist that it simulates, saves the nets of their terminals, and takes the largest voltage over all six terminal pairs of each device in the steady window (20 to 30 ns) at both tuning ends. The figures below come from that bench on the extracted blocks, the loop included.

## Attempts

| Attempt | Change | Stress at ss, bcs, -40 C, 1.32 V | Buffer gain at ss_hot | Result |
|---|---|---|---|---|
| before | xrtop 2.6k, loads 270 Ohm | 1.518 V | 1.225 | stress over the limit |
| 1 | xrtop 4.2k (l=16u), loads 270 Ohm | 1.423 V | 1.191 | the buffer's own gain row missed |
| 2 | xrtop 4.2k, loads 310 Ohm (l=2.1u) | 1.418 V | 1.209 | kept |

The lower level takes 0.1 V off the common source, and the tail's current falls with its drain voltage, so the first attempt lost gain at ss_hot while the gain rose at tt, ff_cold and the hot fast crossings (schematic: 1.321 to 1.296 at ss_hot, 1.174 to 1.287 at ff, wcs, 85 C, 1.08 V). The lower common source also gives the pair more drain to source voltage, which the larger loads take back. With 310 Ohm the schematic gain at ss_hot was 1.320 again. The level now sits 0.32 V under VDD at tt and moves 0.83 V per volt of supply (0.91 before), because xrbot was left at 26k.

## Results

Extracted blocks, `signoff sim` of each bench, one run a corner. The crossing at ss, bcs, -40 C, 1.32 V was run from a scratch configuration that includes the crossing configuration and adds that corner with the trim codes 5 and 9.

| Corner | Stress (V) | Worst device | LO (Vppd) | Buffer gain | Pushing (MHz/V) |
|---|---|---|---|---|---|
| tt | 1.347 | varactor gate to well | 0.908 | 1.371 | 3.08 (trim, CAP 4, TAIL 7) |
| ss_cold | 1.416 | varactor gate to well | 0.945 | not run | 6.25 (trim, CAP 4, TAIL 9) |
| ss_hot | 1.318 | varactor gate to well | 0.824 | 1.209 | 3.13 (trim, CAP 3, TAIL 10) |
| ff_cold | 1.369 | varactor gate to well | 0.959 | 1.478 | 1.58 (trim, CAP 4, TAIL 5) |
| ss, bcs, -40 C, 1.08 V | 1.405 | varactor gate to well | 0.920 | 1.449 | 8.40 |
| ff, wcs, 85 C, 1.08 V | 1.289 | varactor gate to well | 0.739 | 1.174 | 4.48 |
| ff, bcs, 85 C, 1.08 V | 1.285 | varactor gate to well | 0.753 | 1.173 | 1.94 |
| fs, typical, 85 C, 1.08 V | 1.298 | varactor gate to well | 0.773 | 1.2005 | 2.91 |
| ss, wcs, -40 C, 1.32 V | 1.418 | varactor gate to well | 1.012 | 1.536 | 11.38 |
| ss, bcs, -40 C, 1.32 V | 1.418 | buffer gate to bulk | 0.981 | 1.510 | 10.17 (CAP 5, TAIL 9, not trimmed) |

The buffer pair's own worst is 1.418 V at ss, bcs, -40 C, 1.32 V and 1.362 V at ff_cold (gate to bulk, VTUNE 0.2 V). At every other corner the largest pair is the low varactor section's gate to well at VTUNE 1.0 V, up to 1.418 V at ss, wcs, -40 C, 1.32 V, a figure that the buffer does not move.

The trim bench gave 2.62 and 7.07 MHz/V at tt and ss_hot with the earlier buffer (CAP 3 at both), against 3.08 and 3.13 now. The buffer's input capacitance is lower, so the tank runs a few MHz higher and trim moves to CAP 4 at tt and ss_cold. At ss_cold the margin above 4488 MHz is then 3.78 %, the smallest of the four corners.

At the crossings the pushing bench on the earlier buffer gave 6.57, 2.42, 1.72, 1.58 and 9.45 MHz/V in the order of the table, so pushing rose by up to 2 MHz/V there. The level now follows the supply less closely, and restoring the 0.91 slope would need xrbot at about 42k. The buffer gain on the earlier buffer was 1.475 at ss, bcs, -40 C, 1.32 V.
