# Model: modulation low without the feed-forward

Fitted at DC, the model's settled levels were those of the driver at DC (4.577 and 1.349 mA at tt), while on the
match pattern the transistors read 4.578 and 1.277 mA. These figures come from the model bench at tt (`signoff sim
signoff/ricsel.toml model --corner tt`, driver extracted) with the model as it stood before commit ce5355e. After each falling edge the zero level undershoots to 1.14 mA
and recovers with a time constant near 0.6 ns, because the feed-forward fingers' coupled gates take current from the
anode, and the runs of five bits end before the recovery does. The transistors' modulation then reads 2.5% above the
DC value, and the model's read 3.5% below the transistors' at tt.

The model now holds the feed-forward as a high-pass of the steering into the anode. Its amplitude and time constant
are fitted from a driver transient with long runs, from the decay after each edge. In the run of the model note
(commit 1a39d16) they are 0.35 mA and 0.64 ns at tt, and the model reads within 0.26% of the transistors there.
