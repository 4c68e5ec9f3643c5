* TEDAC channel secondaries bench: the whole schematic channel with the secondary-pulse blocker after the
* comparator: tot_fsm (rtl/tot_fsm.v synthesized onto sky130_fd_sc_hd, kit cell spice from $PDK_ROOT, the
* gate netlist of tedac/flow/digitalflow.synth) and its dead-window one-shot (the deadtime leaf's
* schematic), hooked up as on the chip: tot_in = comparator TOT, blocked -> deadtime START, deadtime DONE
* -> dead_done.  The FSM's en is low for the first 40 ns (power-on clear, as the trim bank's reset does)
* and high after.  Written for the Python measurement: shaper output and the FSM output tot_out (the
* channel's ToT as the chip sends it); the row counts tot_out rising edges after the first per track.
.lib @PDKLIB@ @CORNER@
.include @KITSPICE@
.include @NETLIST@
.include @FSM@
.include @DEADTIME@
.temp @TEMP@
.param pvdd=@VDD@
.options method=gear reltol=1e-4 noopiter
Vvdd VDD 0 {pvdd}
Vvss VSS 0 0
@SUPPORT@
@CODES@
Cdet IN VSS @CDET@
Iin VSS IN @PWL@
@INSTANCE@
Vfen fsm_en VSS PWL(0 0 40n 0 41n {pvdd})
Xfsm @TOT@ fsm_en dead_done tot_out blocked VDD VSS tot_fsm
Xdt blocked dead_done VDD VSS deadtime
Cload tot_out VSS 10f
.control
setseed @SEED@
@OPGUARD@tran 0.1n @TSTOP@ 0 0.5n
let out = @OUTPUT@
wrdata @WAVE@ out v(tot_out) v(@TOT@)
.endc
.end
