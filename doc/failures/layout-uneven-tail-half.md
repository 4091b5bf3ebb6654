# Layout: left tail half off the steering pair

After the redraw to the final sizes, LVS found the left half of the modulation tail with a drain net of its own. The tail had been split 37 and 41 fingers, with the feed-forward sink beside the diode, so that the diode sits on the centroid of the tail's fingers. The left half then ended under the edge of the steering pair, its drain band overlapping the pair's tail band by 0.5 um, and the row links join facing bands only where they overlap by more than their insets.

We join the left half's drain band to the pair's tail band on a Metal3 sheet of its own, 3.9 um wide, which stops short of the sn pin.
