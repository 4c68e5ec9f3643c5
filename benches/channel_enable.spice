* TEDAC channel enable bench: EN low (standby) at the operating point, EN rises at 1 us; the shaper
* differential output is written for the Python measurement (time after EN until it stays within
* 1 mV of its value at the end of the record).  The code/reference sources are those of the channel.
.lib @PDKLIB@ @CORNER@
.include @NETLIST@
.temp @TEMP@
.param pvdd=@VDD@
.options method=gear reltol=1e-4
Vvdd VDD 0 {pvdd}
Vvss VSS 0 0
Ibias VDD IBIAS 10u
Ibsp VDD IBSP 10u
Ven EN VSS PULSE(0 {pvdd} 1u 10n 10n 1 2)
Vtp TP VSS 0
@CODES@
Cdet IN VSS @CDET@
@INSTANCE@
.control
setseed @SEED@
@STBYGUARD@tran 1n @TSTOP@ 0 5n
let out = @OUTPUT@
wrdata @WAVE@ out v(@TOT@)
.endc
.end
