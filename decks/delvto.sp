* zulu-drift delvto scale of the PMOS sizes in use
.lib @MODELS@ @PROCESS@
.temp @TEMP@

Vsupply supply 0 @VDD@
@WRAPPERS@
@INSTANCES@

.control
set num_threads=1
op
echo ZD-MARK delvto
@STEPS@
echo ZD-END
.endc
.end
