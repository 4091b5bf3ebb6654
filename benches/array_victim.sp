RICSEL array_victim: four channels through the package, channel 1 held high and then low while the others run their own PRBS7 phases
.include stimulus/array_victim.inc
.include array_fixture.inc
.end
