# Layout: device halves split by their reference fingers

LVS of the drawn driver found the modulation tail's sources on two nets and the PMOS cascode's right half with a drain of its own, off the anode. A device whose reference fingers sit in the middle of its row is drawn as two PCell halves, and the reference's own band breaks the Metal2 band between them, so nothing joined the halves on the band's net.

We bridge the PMOS source drains (vx) and the anode band across the reference on Metal4, and take the tail's drains up at both row ends on rails of their own. The tail's sources now lie on buses that run unbroken under the diode.
