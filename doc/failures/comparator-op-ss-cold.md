# Comparator bench: operating point fails at ss_cold

## Cause
The divider plates and held nodes connect only to switches that are off at time zero. At -40 C their leakage is so small that the nodes are floating, and every gmin and source stepping attempt failed, so ngspice silently started from a transient operating point. A bootstrapped switch with a capacitor on its b side fails the same way on its own.

## Fix
The bench sets `.option rshunt=1e12`, which gives each node a path to ground and moves a held node by less than 1 uV over the 561 ns hold. Benches that include the comparator or the bootstrapped switch need the same option.
