# Layout: cross node in two halves

The first LVS run of the drawn cross pair found two cross nets, each half of the cross tail feeding one cross device. The cross tail's halves stand at the two ends of the tail row and each reaches its own cross device beside the steering pair, but nothing joined the two sides: the steering pair's tail band lies between the cross devices' source bands.

We join the cross tail's drains on Metal2 through the middle of the tail row, between its source and drain bands, where only the Metal1 strips run.
