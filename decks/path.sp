* zulu-drift path @DESIGN@ @CORNER@
.lib @MODELS@ @PROCESS@
@INCLUDES@
.temp @TEMP@
.option method=gear reltol=1e-4

Vvpwr vpwr 0 @VDD@
Vvgnd vgnd 0 0
Vin @INNODE@ 0 pwl(@PWL@)
Cload @OUTNODE@ 0 @LOAD@
@WIRES@

@INSTANCES@
@INITIAL@

.control
set num_threads=1
echo ZD-MARK path
tran @STEP@ @STOP@ 0 @MAXSTEP@
@MEASURES@
@READBACK@
echo ZD-END
.endc
.end
