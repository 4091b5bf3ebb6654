# Model: modulation low without the feed-forward

Fitted at DC, the model's settled levels were those of the driver at DC (4.577 and 1.349 mA at tt), while on the
match pattern the transistors read 4.578 and 1.277 mA. After each falling edge the zero level undershoots to 1.14 mA
and recovers with a time constant near 0.6 ns, because the feed-forward fingers' coupled gates take current from the
anode, and the runs of five bits end before the recovery does. The transistors' modulation then reads 2.5% above the
DC value, and the model's read 3.5% below the transistors' at tt.

The model now holds the feed-forward as a high-pass of the steering into the anode. Its amplitude and time constant
are fitted from a driver transient with long runs, from the decay after each edge (0.35 mA and 0.64 ns at tt). The
model then reads within 0.3% of the transistors at tt.
