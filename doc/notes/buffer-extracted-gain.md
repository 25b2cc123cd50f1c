# Buffer gain after extraction

On the schematic the buffer bench (`benches/buffer.sp`) gives a gain of 1.43 at tt and 1.32 at ss_hot. The first drawn buffer gave 1.05 at ss_hot, because every upper track ran the full 138 um of the block, the drain tracks lay side by side, and the pair's gate bar lay beside the drain straps. Each drain then carried about 42 fF and each gate about 44 fF, of which 8 fF was drain to gate.

Each track now reaches only the taps of its own net, a quiet net (VBBUF, LOBIAS, VDD) stands between the two gate tracks and between the two drain tracks, and the pair is drawn with gate contacts at its bottom end only, beside the sources. The gain went to 1.190, then 1.197 and then 1.211 at ss_hot with those three changes, and to 1.216 once the pair's Metal3 drain and source straps were moved 0.7 um apart (`signoff run signoff/vco_buffer.toml`, extracted). The drains still carry about 38 fF, mostly finger-to-finger coupling to the sources inside the device and the coupler's bottom plate, so the margin over 1.2 at ss_hot is small.
