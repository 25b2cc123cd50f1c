# Operating point of the model's phase node

The model's excess-phase node is an integrator, so it has no DC path of its own. The first model gave it one with `analysis("static")`, which OpenVAF compiles but which is never true under ngspice's OSDI interface. A standalone ngspice run of the model then reported a singular matrix at that node, gmin and source stepping failed, and the operating point fell back to a transient one, which the benches count as a failed run.

The model now holds the node at zero while `$abstime` is zero, which covers the operating point, DC sweeps and the start of a transient, and integrates the frequency error at every later time point.
