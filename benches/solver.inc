* Solver of the whole-circuit benches
* Trapezoidal at reltol 1e-3: a netlist option, because reset drops options set in .control.
* KLU factors the matrix in about half the time of SPARSE; it can't hold an .ic on a node that only
* r3_cmc resistors touch, so benches/running.inc leaves those nodes to the operating point.
.options method=trap reltol=1e-3 itl4=50 klu
* Every whole-circuit tran caps its step at step_cap: 0.3 ns, and 0.2 ns at fast_hot, the only
* corner whose 1.2 V domain is above 1.2 V. Without a cap, or with 0.5 ns, Newton lost a
* comparator's output snap on 0.5 to 1 ns steps and the run stopped with "timestep too small";
* at fast_hot 0.3 ns stopped as well, in the load release. In the CI run of 0666cce four runs
* stopped under KLU, at 0.2 and 0.3 ns, where SPARSE had run through (design notes).
.csparam step_cap={vcore > 1.23 ? 0.2e-9 : 0.3e-9}
