* TEDAC channel ENC bench: the whole channel with Cdet at IN; a 1 ns delta charge (@CHARGE@ C) gives the
* gain at the shaper differential output, then .noise at that output (1 kHz - 10 GHz).
* ENC [e-] = sqrt(integrated output noise) / (peak output per electron).  Printed: TEDAC enc, vnoise, gain.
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
Iin VSS IN DC 0 AC 0 @PWL@
@INSTANCE@
.control
setseed @SEED@
@OPGUARD@tran 0.1n 400n 0 0.5n
let out = @OUTPUT@
meas tran vb avg out from=20n to=95n
meas tran vpk max out from=95n to=400n
let gain = (vpk - vb) / (@CHARGE@ / 1.602176634e-19)
set sg = "$&gain"
noise v(SHP,SHN) Iin dec 20 1k 10G
* the current plot after .noise is its integrated-noise plot (noise2 only when no other analysis ran first)
let vn = onoise_total
let gain = $sg
let enc = vn / gain
echo "TEDAC enc $&enc"
echo "TEDAC vnoise $&vn"
echo "TEDAC gain_per_e $&gain"
.endc
.end
