* TEDAC bench: buffer leaf (pfet source follower between the AC coupling and the delay + shaper)
* Placeholders: @PDKLIB@ @CORNER@ @DUT@ @VDD@ @TEMP@ @CM@ @IB@ @CLOAD@
* IN at the AC-coupled level CM (VSS), AC 1 V; OUT loaded by CLOAD (shaper input + delay Rd side); IB = 2.5 uA (biasgen IBB).
* gain: |OUT| at 100 kHz; f3db: where it is 3 dB down; the output common mode and the
* supply current come from the operating point (vcm = OUT - REF, the replica error).
.lib @PDKLIB@ @CORNER@
.include @DUT@
.param pvdd=@VDD@ cm=@CM@
.temp @TEMP@
.options reltol=1e-5 abstol=1e-14

Vvss VSS 0 0
Vvdd VDD 0 {pvdd}
Iib VDD IB @IB@
Vin IN 0 DC {cm} AC 1
Xdut IN OUT REF IB VDD VSS buffer
Cl OUT 0 @CLOAD@

.control
set noaskquit
let g = 0
let f3 = 0
let vcm = 0
let pw = 0
op
let vcm = v(out) - v(ref)
let pw = -i(vvdd) * @VDD@
ac dec 40 1e4 1e9
let gd = abs(v(out))
meas ac gain find gd at=1e5
let g3 = gain / sqrt(2)
meas ac f3db when gd=g3 fall=1
echo "TEDAC gain $&gain"
echo "TEDAC f3db $&f3db"
echo "TEDAC ref_err $&vcm"
echo "TEDAC power $&pw"
quit
.endc
.end
