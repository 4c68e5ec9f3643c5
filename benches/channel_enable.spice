* TEDAC channel enable bench: the chip's configuration sequence at transistor level (config mode shift):
* RST_N low from t = 0 (the DC point: every register bit 0, ch_en 0, the channel in standby), the word
* shifted in on SCLK/SDI and loaded with SLD (engine.config_timing t_en), when ch_en rises; the shaper differential output
* is written for the Python measurement (time after the load until it stays within 1 mV of its value at
* the end of the record, 10 us after the load), and the word is checked in the cfg nets at the end.
.lib @PDKLIB@ @CORNER@
@CORNER_EXTRA@
.include @NETLIST@
.temp @TEMP@
.param pvdd=@VDD@
* klu: the sparse KLU solver, 1.6x less CPU on the channel with its standard cells (94 vs 150 s, tt peaking case)
.options method=gear reltol=1e-4 klu
Vvdd VDD 0 {pvdd}
Vvss VSS 0 0
@SUPPORT@
@CONFIG@
Cdet IN VSS @CDET@
@INSTANCE@
.control
setseed @SEED@
@STBYGUARD@tran 1n @TSTOP@ 0 5n
let out = @OUTPUT@
wrdata @WAVE@ out v(@TOT@)
@CFGCHECK@
.endc
.end
