* TEDAC channel enable bench with the bias leaf: IBIAS (csp) and IBSP (signal path) come from
* Xbias (tedac/leaves/bias.py) instead of ideal 10 uA sources.  The chip's configuration sequence at
* transistor level (config mode shift): RST_N low for the first 1 us (the channel in standby, the bias core's
* EN low), the word shifted in and loaded with SLD (engine.config_timing t_en), when ch_en and the bias core's EN rise; the
* shaper differential output is written for the Python measurement (time after the load until it stays
* within 1 mV of its value at the end of the record, 10 us after the load).
* Reports: standby (uA, I(VDD) + I(VDDIO) in reset: bias core + channel, averaged 0.2..0.9 us),
*   bias_ib1, bias_ib2 (A, the bias outputs at the end of the record).
.lib @PDKLIB@ @CORNER@
@CORNER_EXTRA@
.include @NETLIST@
.temp @TEMP@
.param pvdd=@VDD@ pvddio=@VDDIO@
* klu: the sparse KLU solver, 1.6x less CPU on the channel with its standard cells (94 vs 150 s, tt peaking case)
.options method=gear reltol=1e-4 klu
Vvdd VDD 0 {pvdd}
Vvss VSS 0 0
Xbias EN IBIAS_B IBSP_B VDD VSS bias
Vmib IBIAS_B IBIAS 0
Vmsp IBSP_B IBSP 0
Ven EN VSS PWL(0 0 @TEN@ 0 @TEN_EDGE@ {pvdd})
Vvddio VDDIO 0 {pvddio}
Vtp TP VSS 0
Cpad TOT VSS 10p
Csdo SDO VSS 10f
@CONFIG@
Cdet IN VSS @CDET@
@INSTANCE@
.control
setseed @SEED@
@STBYGUARD@tran 1n @TSTOP@ 0 5n
let out = @OUTPUT@
wrdata @WAVE@ out v(@TOT@)
let sb = -1e30
let itot = i(vvdd) + i(vvddio)
meas tran sb avg itot from=0.2u to=0.9u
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
@CFGCHECK@
.endc
.end
