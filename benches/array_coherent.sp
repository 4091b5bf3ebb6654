RICSEL array_coherent: four channels through the package, every channel on the same PRBS7 phase
.include stimulus/array_coherent.inc
.include array_fixture.inc
.end
