* transient settings of the whole-section decks
* KLU factors the 5,700-equation matrix about five times faster than the default solver.
* The charge tolerance floor (chgtol) stays at 3e-14 C. With 1e-13 C, about three times the
* charge of a booster gate node, ngspice stepped across the 0.1 ns booster edges in one
* 0.3 ns step and then stopped with 'timestep too small' at ss_cold.
.option klu reltol=2e-3 chgtol=3e-14
