* TEDAC bench: biasgen leaf (signal-path bias: IBSP mirror to IBB/IBC/IBD, constant-gm IBS)
* Placeholders: @PDKLIB@ @CORNER@ @DUT@ @VDD@ @TEMP@ @IBSP@ @VO@
* IBSP sourced into the pin; every output into a 0.6 V source (the consumers' nfet diodes).
* op (the DC values: EN low, IBSP off): standby = I(VDD) + |output currents|.  tran (uic, the PWL
* values: supply, EN and IBSP ramp up in 10 us so the start-up works as in the chip): outputs at 199 us.
.lib @PDKLIB@ @CORNER@
.include @DUT@
.param pvdd=@VDD@ vo=@VO@
.temp @TEMP@
.options reltol=1e-5 abstol=1e-14

Vvss VSS 0 0
Vvdd VDD 0 DC {pvdd} PWL(0 0 10u {pvdd})
Ven EN 0 DC 0 PWL(0 0 10u {pvdd})
Iibsp VDD IBSP DC 0 PWL(0 0 10u @IBSP@)
Vb IBB 0 {vo}
Vc IBC 0 {vo}
Vd IBD 0 {vo}
Vs IBS 0 {vo}
Xdut IBSP EN IBB IBS IBC IBD VDD VSS biasgen

.control
set noaskquit
op
let sb = abs(i(vvdd)) + abs(i(vb)) + abs(i(vc)) + abs(i(vd)) + abs(i(vs))
echo "TEDAC standby $&sb"
tran 0.2u 200u uic
meas tran ibb find i(vb) at=199u
meas tran ibc find i(vc) at=199u
meas tran ibd find i(vd) at=199u
meas tran ibs find i(vs) at=199u
echo "TEDAC ibb $&ibb"
echo "TEDAC ibc $&ibc"
echo "TEDAC ibd $&ibd"
echo "TEDAC ibs $&ibs"
quit
.endc
.end
