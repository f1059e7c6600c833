* zulu-drift disable check @CELL@ @ARC@ @CORNER@
.lib @MODELS@ @PROCESS@
.include @NETLIST@
.temp @TEMP@
.option method=gear reltol=1e-4

Vvpwr vpwr 0 @VDD@
Vvgnd vgnd 0 0
Vin @INNODE@ 0 pwl(0 @START@ 1n @START@)
@SIDES@

Xdut @NODES@ @LIBCELL@
Cload @OUTNODE@ 0 1f
* 10 kOhm to the opposite rail, switched in at the input's threshold crossing
* (the source Vton holds the switching time in seconds)
Vton ton 0 1e-9
Bpull @OUTNODE@ @RAIL@ i=(v(@OUTNODE@)-v(@RAIL@))/10e3*u(time-v(ton))

.control
set num_threads=1
@STEPS@
echo ZD-END
.endc
.end
