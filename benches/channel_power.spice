* TEDAC channel power bench: mean VDD power (references included: they are drawn from VDD) over
* @TSTOP@ with a @CHARGE@ C, 1 ns injection every 1 us (1 MHz).  Printed: TEDAC power [mW].
.lib @PDKLIB@ @CORNER@
.include @NETLIST@
.temp @TEMP@
.param pvdd=@VDD@
.options method=gear reltol=1e-4 noopiter
Vvdd VDD 0 {pvdd}
Vvss VSS 0 0
@SUPPORT@
@CODES@
Cdet IN VSS @CDET@
Iin VSS IN PULSE(0 {-@CHARGE@/1n} 0.5u 0.05n 0.05n 0.95n 1u)
@INSTANCE@
.control
setseed @SEED@
@OPGUARD@tran 0.2n @TSTOP@ 0 1n
let pw = -i(vvdd) * @VDD@
meas tran pavg avg pw from=0.5u to=@TSTOP@
let pmw = pavg * 1e3
echo "TEDAC power $&pmw"
.endc
.end
