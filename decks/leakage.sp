* zulu-drift leakage @CELL@ @CORNER@
.lib @MODELS@ @PROCESS@
.include @NETLIST@
.temp @TEMP@
* The default gmin of 1e-12 S across each junction carries more current
* than an off-state cell leaks at 25 C, so it is lowered for leakage.
.option gmin=1e-15

Vvpwr vpwr 0 @VDD@
Vvgnd vgnd 0 0
@SOURCES@

Xdut @NODES@ @LIBCELL@

.control
set num_threads=1
@STEPS@
echo ZD-END
.endc
.end
