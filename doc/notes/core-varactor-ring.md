# Varactor well ring in the core

The varactors' n-well ring is tied to the well strap through a via stack on each side of the device. The first core placed that stack 0.43 um outside the last finger, as for the short-channel PMOS in the tail, but with l = 0.5 um the generator draws the ring 0.51 um outside, and the stack's Metal2 stood 0.18 um from the last finger's strap (M2.b, then M1.e once moved). The stack now sits on the ring's own contacts with Metal1 no wider than the ring, and the core is DRC clean (`signoff run signoff/vco4488_core.toml`).
