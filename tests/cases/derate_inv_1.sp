* inv_1 rise delay at one point, fresh or with the inner PMOS's delvto altered
.lib @MODELS@ @PROCESS@
.include @NETLIST@
.temp @TEMP@
.option method=gear reltol=1e-5

Vvpwr vpwr 0 @VDD@
Vvgnd vgnd 0 0
Vin a 0 pwl(0 @VDD@ 0.5n @VDD@ @END@ 0)
Xdut a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1
Cload y 0 @LOAD@

.control
set num_threads=1
@ALTER@
tran 0.05p 4n 0 0.5p
meas tran rise trig v(a) val=@HALF@ fall=1 targ v(y) val=@HALF@ rise=1
echo ZD-MARK delay
print rise
echo ZD-END
.endc
.end
