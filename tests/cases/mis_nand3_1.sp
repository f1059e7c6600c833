* nand3_1 with A and C switching @SKEW@ ns apart, sources written out
.lib @MODELS@ @PROCESS@
.include @NETLIST@
.temp @TEMP@
.option method=gear reltol=1e-5

Vvpwr vpwr 0 1.8
Vvgnd vgnd 0 0
Va a 0 pwl(0 0 @A_RISE@ 0 @A_HIGH@ 1.8 @A_FALL@ 1.8 @A_LOW@ 0)
Vc c 0 pwl(0 0 @C_RISE@ 0 @C_HIGH@ 1.8 @C_FALL@ 1.8 @C_LOW@ 0)
Vb b 0 1.8
Xdut a b c vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__nand3_1
Cload y 0 @LOAD@

.control
set num_threads=1
tran 0.05p @STOP@ 0 0.5p
meas tran yfall when v(y)=0.9 fall=1
meas tran yrise when v(y)=0.9 rise=1
echo ZD-MARK own
print yfall
print yrise
echo ZD-END
.endc
.end
