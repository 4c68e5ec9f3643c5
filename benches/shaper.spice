* TEDAC bench: shaper leaf (differential low-pass of the buffer output minus its delayed copy)
* Placeholders: @PDKLIB@ @CORNER@ @DUT@ @VDD@ @TEMP@ @CM@ @IB@
* Inputs at the buffer output level CM (1.03 V), differential AC 1 V; IB = 2.5 uA (biasgen IBS).
* gain: |OUTP-OUTN| at 100 kHz; f3db: where it is 3 dB down; the output common mode and the
* supply current come from the operating point.
.lib @PDKLIB@ @CORNER@
.include @DUT@
.param pvdd=@VDD@ cm=@CM@
.temp @TEMP@
.options reltol=1e-5 abstol=1e-14

Vvss VSS 0 0
Vvdd VDD 0 {pvdd}
Iib VDD IB @IB@
Vp INP 0 DC {cm} AC 0.5
Vn INN 0 DC {cm} AC -0.5
Xdut INP INN OUTP OUTN IB VDD VSS shaper
Cp OUTP 0 50f
Cn OUTN 0 50f

.control
set noaskquit
let g = 0
let f3 = 0
let vcm = 0
let pw = 0
op
let vcm = (v(outp) + v(outn)) / 2
let pw = -i(vvdd) * @VDD@
ac dec 40 1e4 1e9
let gd = abs(v(outp) - v(outn))
meas ac gain find gd at=1e5
let g3 = gain / sqrt(2)
meas ac f3db when gd=g3 fall=1
echo "TEDAC gain $&gain"
echo "TEDAC f3db $&f3db"
echo "TEDAC vcm_out $&vcm"
echo "TEDAC power $&pw"
quit
.endc
.end
