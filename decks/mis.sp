* zulu-drift skew sweep @CELL@ @PAIR@ @CORNER@
.lib @MODELS@ @PROCESS@
.include @NETLIST@
.temp @TEMP@
* noinit leaves out the printed initial solution of every transient
.option method=gear reltol=1e-4 noinit

Vvpwr vpwr 0 @VDD@
Vvgnd vgnd 0 0
@SOURCES@

Xdut @NODES@ @LIBCELL@
Cload @OUTNODE@ 0 1f

.control
set num_threads=1
@STEPS@
echo ZD-END
.endc
.end
