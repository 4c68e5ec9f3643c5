* TEDAC channel standby bench: EN low (standby), operating point = the state long after EN fell (>= 10 us).
* Printed: TEDAC standby = I(VDD) of the channel in uA.  The two 10 uA reference currents (IBIAS, IBSP) come
* from the tile's shared bias core; here they are fed from a separate bench supply (Vref) so that only the
* channel's own VDD current is counted (the bias core's standby is the bias leaf's figure).  The level
* shifter / VDDIO pad driver is not in the schematic channel yet: its I(VDDIO) is not included.
.lib @PDKLIB@ @CORNER@
.include @NETLIST@
.temp @TEMP@
.param pvdd=@VDD@
.options method=gear reltol=1e-4
Vvdd VDD 0 {pvdd}
Vref VREF 0 {pvdd}
Vvss VSS 0 0
Ibias VREF IBIAS 10u
Ibsp VREF IBSP 10u
Ven EN VSS 0
Vtp TP VSS 0
* no .nodeset on IN (EN high's 0.47*VDD): with it Newton landed on a false point with the csp bleed node at
* 173 V and 13 mA from VDD at tt and sf/27 C/1.98 V, under every DC algorithm of the guard below
@CODES@
Cdet IN VSS @CDET@
@INSTANCE@
.control
setseed @SEED@
@STBYGUARD@op
let isb = -i(vvdd) * 1e6
echo "TEDAC standby $&isb"
.endc
.end
