* TEDAC bench: accouple leaf (AC coupling of the CSP output into A, enable clamp one-shot)
* Placeholders: @PDKLIB@ @CORNER@ @DUT@ @VDD@ @TEMP@ @CLOAD@
* ac: CSP AC 1 V with EN high (op); gain = |A| at 1 MHz, fc = where |A| is 3 dB below it.
* tran: EN low, CSP ramps 0.1 V/us from t=0, EN rises at 2 us; clamp_hold = |A| at 1.9 us;
* release = time after EN when A first exceeds 20 mV.
.lib @PDKLIB@ @CORNER@
.include @DUT@
.param pvdd=@VDD@
.temp @TEMP@
.options reltol=1e-5 abstol=1e-14

Vvss VSS 0 0
Vvdd VDD 0 {pvdd}
Ven EN 0 DC {pvdd} PWL(0 0 2u 0 2.01u {pvdd})
Vcsp CSP 0 DC 0.9 AC 1 PWL(0 0.5 10u 1.5)
Xdut CSP A EN VDD VSS accouple
Cl A 0 @CLOAD@

.control
set noaskquit
op
ac dec 40 1e2 1e8
let ga = abs(v(a))
meas ac gain find ga at=1e6
let g3 = gain / sqrt(2)
meas ac fc when ga=g3 rise=1
echo "TEDAC gain $&gain"
echo "TEDAC fc $&fc"
tran 5n 6u uic
meas tran vh find v(a) at=1.9u
let hold = abs(vh)
meas tran tr when v(a)=0.02 rise=1 from=2.01u
let rel = tr - 2.005u
echo "TEDAC clamp_hold $&hold"
echo "TEDAC release $&rel"
quit
.endc
.end
