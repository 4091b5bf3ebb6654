# Layout: no substrate tap at the top of the side column

DRC of the drawing to the final sizes (`signoff run signoff/ricsel_driver.toml --only lock,drc,lvs,pex,faults`, 2026-12-21) failed the kit's latch-up rule LU.b three times at the top of the side column, around 86 to 92 um, where the vcp replica's cascode and the two NMOS park switches stand more than 20 um from a substrate tie. The longer tail row moved the main rows' wires by 0.05 um, the side devices took new places below the top, and the column's top fell from 94.4 um to 93.2 um. The column's taps were placed only while a whole tap fitted 3 um below that top, so the tap at 90.6 um was no longer drawn, and the next one down stood in the PMOS well's gap.

Taps are now placed up to 1 um below the column's top, the substrate rail runs up to the last one, and the script checks that it stays clear of the vddh bus.
