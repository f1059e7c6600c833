* zulu-drift path @DESIGN@ @CORNER@
.lib @MODELS@ @PROCESS@
@INCLUDES@
.temp @TEMP@
.option method=gear reltol=1e-4

Vvpwr vpwr 0 @VDD@
Vvgnd vgnd 0 0
Vin @INNODE@ 0 pwl(@PWL@)
Cload @OUTNODE@ 0 @LOAD@

@INSTANCES@

.control
set num_threads=1
echo ZD-MARK path
tran @STEP@ @STOP@ 0 @MAXSTEP@
meas tran delay_rise trig v(@INNODE@) val=@INHALF_RISE@ rise=1 targ v(@OUTNODE@) val=@OUTHALF_RISE@ @OUTEDGE_RISE@=1
meas tran delay_fall trig v(@INNODE@) val=@INHALF_FALL@ td=@T1@ fall=1 targ v(@OUTNODE@) val=@OUTHALF_FALL@ td=@T1@ @OUTEDGE_FALL@=1
meas tran level_rise find v(@OUTNODE@) at=@T1@
meas tran level_fall find v(@OUTNODE@) at=@T2@
@STAGES@
@READBACK@
echo ZD-END
.endc
.end
