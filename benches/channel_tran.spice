* TEDAC channel transient bench: the channel (the layout's LVS reference netlist) driven as the chip is:
* configured (specs/benches.yaml channel `config` modes: preset here), then the detector current
* (PWL) into IN beside Cdet.  Written for the Python measurements (tedac/bench/measure.py,
* tedac/bench/engine.py): the shaper differential output, the ToT at
* the level shifter's pad-side output (TOT into the 10 pF pad load, VDDIO), the FSM output cell that drives
* the level shifter and the comparator's own ToT.  Hook-up: specs/benches.yaml (channel section).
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
* current into the preamp input (negative = electrons), from the project's PWL case
Iin VSS IN @PWL@
@INSTANCE@
.control
setseed @SEED@
@OPGUARD@tran 0.1n @TSTOP@ 0 0.5n
let out = @OUTPUT@
wrdata @WAVE@ out v(@TOT@) v(@TOT_CORE@) v(@TOT_CMP@)
@CFGCHECK@
.endc
.end
