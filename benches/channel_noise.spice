* TEDAC channel ENC bench: the whole channel with Cdet at IN; a 1 ns delta charge (@CHARGE@ C) gives the
* gain at the shaper differential output, then .noise at that output (1 kHz - 10 GHz).
* ENC [e-] = sqrt(integrated output noise) / (peak output per electron).  Printed: TEDAC enc, vnoise, gain.
* The channel is the layout's LVS reference, configured by the bench's config mode (preset: the shadow latches'
* .nodeset at the word).  Two stages (engine.split_stages): the guarded transient here; then the .noise on a
* second circuit that starts from every node of the transient's solution, its DC point checked against the
* transient's first point (engine.dcguard).
.lib @PDKLIB@ @CORNER@
@CORNER_EXTRA@
.include @NETLIST@
.temp @TEMP@
.param pvdd=@VDD@
* klu: the sparse KLU solver for the transient, 1.6x less CPU on the channel with its standard cells; the
* .noise runs on the sparse solver (ngspice's .noise does not run with KLU: engine.dcguard sets it)
.options method=gear reltol=1e-4 noopiter klu
Vvdd VDD 0 {pvdd}
Vvss VSS 0 0
@SUPPORT@
@CONFIG@
Cdet IN VSS @CDET@
Iin VSS IN DC 0 AC 0 @PWL@
@INSTANCE@
.control
setseed @SEED@
@OPGUARD@tran 0.1n 400n 0 0.5n
@CFGCHECK@
let out = @OUTPUT@
meas tran vb avg out from=20n to=95n
* the pulse's peak within twice the peaking row's limit after the hit (@PEAK_TO@ s): a later maximum is no
* pulse peak (the extracted channel's kickback spike at the ToT edge, 43 ns after a 5 fC hit, read 1.8x the
* gain and half the ENC); a smaller gain can only raise the ENC
meas tran vpk max out from=95n to=@PEAK_TO@
let gain = (vpk - vb) / (@CHARGE@ / 1.602176634e-19)
set sg = "$&gain"
* the transient's first point: the DC point the .noise must use (engine.dcguard checks it)
let in0 = v(IN)[0]
let vo0 = v(xch.cspo)[0]
let a0 = v(xch.a)[0]
let b0 = v(SHP)[0] - v(SHN)[0]
set s_in0 = "$&in0"
set s_vo0 = "$&vo0"
set s_a0 = "$&a0"
set s_b0 = "$&b0"
let i0 = i(vvdd)[0]
set s_i0 = "$&i0"
* the .noise in the second stage (below), which sets s_vn; none (no true DC point): 0, no ENC (_post_enc)
set s_vn = "0"
if opok eq 1
* the state the .noise starts from is the DC point: a fresh 20 ns transient, before the charge at 100 ns (the
* end of the 400 ns record had the dead-window one-shot running, and Newton from there left its resistor
* chain at 1e221 V in a Monte Carlo sample)
* (a reset restores the deck's .options: the first DC try's algorithm is set again, or the word is lost)
  setseed @SEED@
  reset
@FIRSTTRY@
  tran 0.1n 20n 0 0.5n
@NEXTSTAGE@
end
let vn = $s_vn
let gain = $sg
let enc = vn / gain
echo "TEDAC enc $&enc"
echo "TEDAC vnoise $&vn"
echo "TEDAC gain_per_e $&gain"
.endc
.end
@STAGE@
.control
* the current plot after .noise is its integrated-noise plot (onoise_total)
@DCGUARD@noise v(SHP,SHN) Iin dec 20 1k 10G
.endc
.end
