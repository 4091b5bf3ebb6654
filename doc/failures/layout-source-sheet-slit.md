# Layout: vddh sheet over the slit width

With the feed-forward park switch added, the side column reached 94.4 um and the cell grew 6.5 um taller. DRC then found Slt.c.M3 and Slt.c.M4 on the Metal3 and Metal4 sheet that joins the PMOS source's vddh band to the top bus: with the bus it was over 30 um in both directions.

We slit the sheet into five columns of at most 28 um, each slit clear of the source gate plate's landing and the dummy plate's via stack. The band and the bus still join the columns along their whole length.
