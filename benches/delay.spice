* TEDAC bench: delay leaf (Rd + Rz res_xhigh_po, C_fixed + 5-bit switched MIM array)
* Placeholders: @PDKLIB@ @CORNER@ @DUT@ @VDD@ @TEMP@
* VBL = 1.0 V, IN steps 1.0 -> 1.1 V at 1 ns; tau(code) = time from the step until OUT reaches
* 63.2 % of its final step (Rz divides: final = 0.1 x Rz / (Rd + Rz), taken at 249 ns at code 0).
* Every code 0..31 in one process; min_step = smallest tau(k+1) - tau(k); dnl = max |step/LSB - 1|.
.lib @PDKLIB@ @CORNER@
.include @DUT@
.param pvdd=@VDD@
.temp @TEMP@
.options reltol=1e-5 abstol=1e-14

Vvss VSS 0 0
Vvdd VDD 0 {pvdd}
Vbl VBL 0 1.0
Vin IN 0 PWL(0 1.0 1n 1.0 1.01n 1.1)
Vd0 D0 0 0
Vd1 D1 0 0
Vd2 D2 0 0
Vd3 D3 0 0
Vd4 D4 0 0
Xdut IN OUT VBL D0 D1 D2 D3 D4 VDD VSS delay

.control
set noaskquit
let taus = vector(32)
* the final level is DC (no cap in it): once, at code 0, 250 ns; each code then runs to 70 ns
* (tau <= 35 ns at code 31 pre and post)
tran 0.1n 250n
meas tran vf find v(out) at=249n
meas tran v0 find v(out) at=0.5n
let vt = v0 + 0.632 * (vf - v0)
set vts = $&vt
destroy
let code = 0
dowhile code < 32
  let b0 = (code % 2) * @VDD@
  let b1 = (floor(code / 2) % 2) * @VDD@
  let b2 = (floor(code / 4) % 2) * @VDD@
  let b3 = (floor(code / 8) % 2) * @VDD@
  let b4 = (floor(code / 16) % 2) * @VDD@
  alter vd0 dc = b0
  alter vd1 dc = b1
  alter vd2 dc = b2
  alter vd3 dc = b3
  alter vd4 dc = b4
  tran 0.1n 70n
  meas tran t63 when v(out)=$vts rise=1
  let taus[code] = t63 - 1.005n
  destroy
  let code = code + 1
end
let lsb = (taus[31] - taus[0]) / 31
let ms = 1
let dn = 0
let k = 0
dowhile k < 31
  let st = taus[k + 1] - taus[k]
  if st < ms
    let ms = st
  end
  if abs(st / lsb - 1) > dn
    let dn = abs(st / lsb - 1)
  end
  let k = k + 1
end
let t16 = taus[16]
let rg = taus[31] / taus[0]
echo "TEDAC tau16 $&t16"
echo "TEDAC min_step $&ms"
echo "TEDAC dnl $&dn"
echo "TEDAC range $&rg"
quit
.endc
.end
