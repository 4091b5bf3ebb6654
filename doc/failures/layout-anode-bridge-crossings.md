# Layout: Metal4 wires dropped through the anode bridge

After the redraw with the feed-forward fingers, LVS found the dummy node and the feed-forward gate on the anode's net. The dummy plate's landing strip rose on Metal4 into the bridge that joins the two halves of the PMOS cascode's anode band, and the feed-forward plate's Metal4 branch ran down from the feed-forward gate line through the same bridge.

We stand the dummy plate on the cascodes, so its landing strip stops below the PMOS cascode row, and reach the feed-forward plate on Metal4 from the head of its gate resistor at the side, away from the bridge.
