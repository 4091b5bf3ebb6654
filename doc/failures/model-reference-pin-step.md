# Model: timestep too small at the reference pin

The first model switched the reference pin's load on with the power-down input, whose threshold is 20 mV wide.
pd falls in 100 ps, so the load stepped on within a few picoseconds. The bench's reference source, a 50 uA tanh of
25 mV, then had to pull the pin from vdda to 0.56 V at once, and ngspice stopped with "Timestep too small" at the
node iref.

The pin's load now follows the settling bias tree, as the real reference diode does behind its switch, so the pin
moves over nanoseconds.
