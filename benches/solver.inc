* Solver of the whole-circuit benches
* Trapezoidal at reltol 1e-3: a netlist option, because reset drops options set in .control.
.options method=trap reltol=1e-3 itl4=50
