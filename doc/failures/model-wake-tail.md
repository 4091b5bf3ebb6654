# Model: levels still settling when the pattern starts

The first model gave each wake-up stage a single first-order section whose time constant was the block's 63% time
(17 to 19 ns at tt). The blocks rise late and then fast (the bias block's output covers 10% of its way at 13.7 ns and
95% at 26 ns), so the single section settled far more slowly than they do. The source and tail each behind the bias
tree were still about 1% short 120 ns after release, when the match pattern starts, and the model's modulation read
3.185 mA against 3.301 mA for the transistors at tt (3.5%), in the model bench at tt (`signoff sim
signoff/ricsel.toml model --corner tt`, driver extracted) with the model as it stood before commit ce5355e.

Each stage is now two equal sections, fitted so that the stage covers 95% of its way when the block does. The stages
are settled when the pattern starts, and the wake-up figures are judged at 5% of the final value anyway.
