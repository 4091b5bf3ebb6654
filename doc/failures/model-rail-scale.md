# Model: no one level with data low at release

The first model scaled the tail by the rail stage's progress. With data low at release the tail then began to
conduct as soon as vrail began to rise, together with the source, and the model's current rose straight to the
zero level (1.0 mA at 20 ns after release, then 1.35 mA), while the transistors carry the one level until the rail
is up.

The figures come from the model bench's runs at tt (`signoff sim signoff/ricsel.toml model --corner tt`, driver
extracted) with the model as it stood before commit a5e997a. In the rail's release transient at tt, vrail covers 10% of its way at 9.7 ns and 95% at 23.1 ns, but the
pre-amplifier's output common mode holds near its parked level until 22.7 ns and is half way up at 23.1 ns. The
tail now opens at a threshold on the rail stage's progress, fitted as vrail's share of its way when the common mode
is half way up (95% at tt). With data low the model now follows the data-high current until about 35 ns after release and
then falls to the zero level.
