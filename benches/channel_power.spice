* TEDAC channel power bench: mean VDD power (references included: they are drawn from VDD) over
* @TSTOP@ with a @CHARGE@ C, 1 ns injection every 1 us (1 MHz).  Printed: TEDAC power [mW]; the pad
* driver's VDDIO power (level shifter into the 10 pF pad load) separately: TEDAC power_io [mW].
.lib @PDKLIB@ @CORNER@
@CORNER_EXTRA@
.include @NETLIST@
.temp @TEMP@
.param pvdd=@VDD@
* klu: the sparse KLU solver, 1.6x less CPU on the channel with its standard cells (94 vs 150 s, tt peaking case)
.options method=gear reltol=1e-4 noopiter klu
Vvdd VDD 0 {pvdd}
Vvss VSS 0 0
@SUPPORT@
@CONFIG@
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
let pwio = -i(vvddio) * @VDDIO@
meas tran pioavg avg pwio from=0.5u to=@TSTOP@
let piomw = pioavg * 1e3
echo "TEDAC power_io $&piomw"
@CFGCHECK@
.endc
.end
