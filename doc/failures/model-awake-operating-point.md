# Model fit: operating point of the awake macro fails

The first front-end deck of the model bench took the whole macro's operating point with pd low, with nodesets that
led the level shifter to its awake state, and swept the data source at DC. At tt every stepping method and the
transient fallback failed ("Transient op failed, timestep too small") after 11 CPU minutes, as the whole-circuit
benches had found before.

We now simulate the bias block alone, from asleep through a release transient, and feed its settled output currents
to the other blocks from current sources, with their power-down nets held awake. The input stage, rail,
pre-amplifier and driver then take their operating point in about a second, as the rail loop bench does. A slip in
the bias block still reaches the model through those currents.
