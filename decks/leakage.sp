* zulu-drift leakage @CELL@ @CORNER@
.lib @MODELS@ @PROCESS@
.include @NETLIST@
.temp @TEMP@

Vvpwr vpwr 0 @VDD@
Vvgnd vgnd 0 0
@SOURCES@

Xdut @NODES@ @LIBCELL@

.control
set num_threads=1
@STEPS@
.endc
.end
