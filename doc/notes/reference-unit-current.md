# Reference unit current in the common-mode loop

The first reference branch of vco_cmloop used two plain cascoded units on NB and NC. It ran 6.5% above 100 uA (schematic, closed-loop transient at tt), and the loop carried that error straight into the quad's bleed current, because the reference drop sets the bleed current one for one.

The cause is the always-on source switch in the reference branch of vco_tail, which sets NB for a unit with that switch in series. The units of the reference and of the replica transconductor in vco_cmloop now carry the same switch (w=4u l=0.13u a unit, gate on VDD). The reference current is then 99.4 uA at tt. If the tail's reference branch changes, these switches must change with it.
