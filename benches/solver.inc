* Solver of the whole-circuit benches
* Trapezoidal at reltol 1e-3: a netlist option, because reset drops options set in .control.
* Every whole-circuit tran also caps its step at 0.2 ns. Without the cap Newton lost a comparator's
* arm edge near the current zero on 0.3 to 1 ns steps and the run stopped with "timestep too small",
* also after that edge was made a restored inverter edge (design notes).
.options method=trap reltol=1e-3 itl4=50
