* zulu-drift engine comparison @CELL@ @ARC@ @CORNER@
.lib @MODELS@ @PROCESS@
.include @NETLIST@
@SUBCKTS@
.temp @TEMP@
* noinit leaves out the printed initial solution of every transient
.option method=gear reltol=1e-4 noinit

Vvpwr vpwr 0 @VDD@
Vvgnd vgnd 0 0
Vin @INNODE@ 0 pwl(0 0 1n 0 2n 0 3n 0 4n 0)
@DUTS@
@EXTRAS@

.control
set num_threads=1
@STEPS@
echo ZD-END
.endc
.end
