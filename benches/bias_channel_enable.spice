* TEDAC channel enable bench with the bias leaf: IBIAS (csp) and IBSP (signal path) come from
* Xbias (tedac/leaves/bias.py) instead of ideal 10 uA sources.  EN low (standby) at the operating
* point, EN rises at 1 us; the shaper differential output is written for the Python measurement
* (time after EN until it stays within 1 mV of its value at the end of the record).
* Reports: standby (uA, I(VDD) with EN low: bias core + channel, averaged 0.2..0.9 us),
*   bias_ib1, bias_ib2 (A, the bias outputs at the end of the record).
.lib @PDKLIB@ @CORNER@
.include @NETLIST@
.temp @TEMP@
.param pvdd=@VDD@
.options method=gear reltol=1e-4
Vvdd VDD 0 {pvdd}
Vvss VSS 0 0
Xbias EN IBIAS_B IBSP_B VDD VSS bias
Vmib IBIAS_B IBIAS 0
Vmsp IBSP_B IBSP 0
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
let sb = -1e30
meas tran sb avg i(vvdd) from=0.2u to=0.9u
if sb gt -1e29
  let x = -sb*1e6
  echo "TEDAC standby $&x"
else
  echo "TEDAC standby nan"
end
let n = length(time) - 1
let a = i(vmib)[n]
let b = i(vmsp)[n]
echo "TEDAC bias_ib1 $&a"
echo "TEDAC bias_ib2 $&b"
.endc
.end
