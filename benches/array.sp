RICSEL array: four channels through the package, channel 1 enabled with data low while the others run, then all four on their own PRBS7 phases
.include stimulus/array.inc
.include array_fixture.inc
.end
