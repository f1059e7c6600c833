* zulu-drift three-state capacitance @CELL@ @OUTPUT@ @CORNER@
.lib @MODELS@ @PROCESS@
.include @NETLIST@
.temp @TEMP@
.option method=gear reltol=1e-4

Vvpwr vpwr 0 @VDD@
Vvgnd vgnd 0 0
@SOURCES@
Vout @OUTNODE@ 0 pwl(@PWL@)

Xdut @NODES@ @LIBCELL@

.control
set num_threads=1
@STEPS@
echo ZD-END
.endc
.end
