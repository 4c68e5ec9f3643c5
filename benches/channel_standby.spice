* TEDAC channel standby bench: ch_en low (standby), operating point = the state long after it fell (>= 10 us).
* The configuration register is held in reset (config mode reset: RST_N low, every bit 0, ch_en 0: the state a
* loaded word with ch_en = 0 leaves too).  Printed: TEDAC standby = I(VDD) + I(VDDIO) of the channel in uA
* (the level shifter and pad driver on VDDIO included).  The two 10 uA reference currents
* (IBIAS, IBSP) come from the tile's shared bias core; here they are fed from a separate bench supply (Vref)
* so that only the channel's own current is counted (the bias core's standby is the bias leaf's figure).
.lib @PDKLIB@ @CORNER@
@CORNER_EXTRA@
.include @NETLIST@
.temp @TEMP@
.param pvdd=@VDD@
* klu: the sparse KLU solver, 1.6x less CPU on the channel with its standard cells (94 vs 150 s, tt peaking case)
.options method=gear reltol=1e-4 klu
Vvdd VDD 0 {pvdd}
Vref VREF 0 {pvdd}
Vvss VSS 0 0
Vvddio VDDIO 0 @VDDIO@
Ibias VREF IBIAS 10u
Ibsp VREF IBSP 10u
Vtp TP VSS 0
Cpad TOT VSS 10p
* no .nodeset on IN (ch_en high's 0.47*VDD): with it Newton landed on a false point with the csp bleed node
* at 173 V and 13 mA from VDD at tt and sf/27 C/1.98 V, under every DC algorithm of the guard below
@CONFIG@
Cdet IN VSS @CDET@
@INSTANCE@
.control
setseed @SEED@
@STBYGUARD@op
let isb = (-i(vvdd) - i(vvddio)) * 1e6
echo "TEDAC standby $&isb"
let iio = -i(vvddio) * 1e6
echo "TEDAC standby_io $&iio"
@CFGCHECK@
.endc
.end
