* zulu-drift discovery @CELL@
.lib @MODELS@ tt
.include @NETLIST@
.temp 25

Vvpwr vpwr 0 @VDD@
Vvgnd vgnd 0 0
@SOURCES@
Vpull pull 0 0
@PULLS@

Xdut @NODES@ @LIBCELL@

.control
set num_threads=1
@STEPS@
echo ZD-END
.endc
.end
