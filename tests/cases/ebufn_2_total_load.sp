* ebufn_2 A to Z rise delay at one point, TE_B low, one plain ramp
.lib @MODELS@ @PROCESS@
.include @NETLIST@
.temp @TEMP@
.option method=gear reltol=1e-5

Vvpwr vpwr 0 @VDD@
Vvgnd vgnd 0 0
Vin a 0 pwl(0 0 0.5n 0 @END@ @VDD@)
Xdut a vgnd vgnd vgnd vpwr vpwr z sky130_fd_sc_hd__ebufn_2
Cload z 0 @LOAD@

.control
set num_threads=1
tran 0.05p 4n 0 0.5p
meas tran rise trig v(a) val=@HALF@ rise=1 targ v(z) val=@HALF@ rise=1
echo ZD-MARK delay
print rise
echo ZD-END
.endc
.end
