# No DC operating point at ss_cold

With the transistor clock driver every run at ss_cold stopped with "Transient op failed, timestep too
small". The bootstrap capacitors and the boosted gates have no DC path, and at -40 C their leakage
is too small for the solver.

Fix: the configuration sets rshunt=1e10, a 10 Gohm shunt on every node. On the held output it draws
under 0.1 nA, which moves a held sample by less than 1 uV in a hold phase.
