# Operating point of the parked macro fails at ss_cold

With the bench starting asleep, the operating point converged at tt, ss_hot and ff_hot but failed at ss_cold (-20 C), again ending in NaN after every stepping method. Asleep, many nodes are held only by off devices whose conductance at -20 C is far below the solver's gmin steps.

We give ngspice rshunt=1e12, a 1 Tohm resistor from every node to ground. The operating point then converges by dynamic gmin stepping at every corner. Each shunt adds about 3 pA at 3.3 V, so the sleep current can only read high, by well under a nanoampere in all.
