* TEDAC channel secondaries bench: the channel (the layout's LVS reference: the comparator's ToT goes through
* the transistor-level tot_fsm, its dead-window one-shot deadtime and the level shifter, as on the chip),
* configured (preset), an sMDT train (PWL) into IN beside Cdet.  Written for the Python measurement: the
* shaper output, the ToT at the pad (TOT into the 10 pF pad load, VDDIO), the FSM output cell that drives
* the level shifter and the comparator's own ToT; the row counts pad-side rising edges after the first per
* track.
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
