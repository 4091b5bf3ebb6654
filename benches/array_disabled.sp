RICSEL array_disabled: four channels through the package, channel 1 disabled with its data running while the others run their own PRBS7 phases
.include stimulus/array_disabled.inc
.include array_fixture.inc
.end
