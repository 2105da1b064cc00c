* transient settings of the whole-section decks
* KLU factors the 5,700-equation matrix about five times faster than the default solver.
* chgtol goes back to the kit default of 1e-14 C. With 1e-13 C, about three times the charge
* of a booster gate node, ngspice crossed the 0.1 ns booster edges in single 0.3 ns steps and
* then stopped with 'timestep too small' at ss_cold.
.option klu reltol=2e-3 chgtol=1e-14
