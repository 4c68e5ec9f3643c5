* TEDAC channel transient bench: detector current (PWL) into IN beside Cdet; the output
* waveform (shaper differential output) and the ToT are written for the Python measurements
* (tedac/bench/measure.py, tedac/bench/engine.py).  Channel netlist and hook-up: specs/benches.yaml.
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
* current into the preamp input (negative = electrons), from the project's PWL case
Iin VSS IN @PWL@
@INSTANCE@
.control
setseed @SEED@
@OPGUARD@tran 0.1n @TSTOP@ 0 0.5n
let out = @OUTPUT@
wrdata @WAVE@ out v(@TOT@)
.endc
.end
