* TEDAC bench: thrdac leaf (threshold DAC with trim and hysteresis)
* Placeholders: @PDKLIB@ @CORNER@ @DUT@ @VDD@ @TEMP@ @IB@
* DC operating points: the threshold code T = 0..63 with trim 0 and HYS low gives the LSB (end-point
* fit) and the smallest step (monotonic: > 0); the trim code R = -16..+15 (two's complement, R4 = sign)
* at T = 32 gives the trim range; HYS high at T = 32 gives the hysteresis step.  IB = 2.5 uA (biasgen IBD).
.lib @PDKLIB@ @CORNER@
.include @DUT@
.param pvdd=@VDD@
.temp @TEMP@
.options reltol=1e-5 abstol=1e-14 vntol=1e-8

Vvss VSS 0 0
Vvdd VDD 0 {pvdd}
Iib VDD IB @IB@
VT0 T0 0 0
VT1 T1 0 0
VT2 T2 0 0
VT3 T3 0 0
VT4 T4 0 0
VT5 T5 0 0
VR0 R0 0 0
VR1 R1 0 0
VR2 R2 0 0
VR3 R3 0 0
VR4 R4 0 0
VHYS HYS 0 0
Xdut THP THN T0 T1 T2 T3 T4 T5 R0 R1 R2 R3 R4 HYS IB VDD VSS thrdac

.control
set noaskquit
let hi = @VDD@
let code = 0
let vfirst = 0
let vprev = 0
let minstep = 1
* every vector exists before the first op, so it lives in the const plot and survives the new plots
let lsb = 0
let vmid = 0
let trim_lo = 0
let trim_hi = 0
let hys = 0
let pw = 0
let vd = 0
let st = 0
let c = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let b5 = 0
let v0 = 0
let v1 = 0
let v2 = 0
let v3 = 0
let v4 = 0
let v5 = 0
dowhile code < 64
  let c = code
  let b0 = c - 2 * floor(c / 2)
  let c = floor(c / 2)
  let b1 = c - 2 * floor(c / 2)
  let c = floor(c / 2)
  let b2 = c - 2 * floor(c / 2)
  let c = floor(c / 2)
  let b3 = c - 2 * floor(c / 2)
  let c = floor(c / 2)
  let b4 = c - 2 * floor(c / 2)
  let c = floor(c / 2)
  let b5 = c - 2 * floor(c / 2)
  let v0 = b0 * hi
  let v1 = b1 * hi
  let v2 = b2 * hi
  let v3 = b3 * hi
  let v4 = b4 * hi
  let v5 = b5 * hi
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  alter vt3 dc = $&v3
  alter vt4 dc = $&v4
  alter vt5 dc = $&v5
  op
  let vd = v(thp) - v(thn)
  if code = 0
    let vfirst = vd
  else
    let st = vd - vprev
    if st < minstep
      let minstep = st
    end
  end
  let vprev = vd
  let code = code + 1
end
let lsb = (vprev - vfirst) / 63
* trim at T = 32: R = -16 (R4 only) and R = +15 (R0..R3)
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = $&hi
op
let vmid = v(thp) - v(thn)
alter vr4 dc = $&hi
op
let trim_lo = v(thp) - v(thn) - vmid
alter vr4 dc = 0
alter vr0 dc = $&hi
alter vr1 dc = $&hi
alter vr2 dc = $&hi
alter vr3 dc = $&hi
op
let trim_hi = v(thp) - v(thn) - vmid
alter vr0 dc = 0
alter vr1 dc = 0
alter vr2 dc = 0
alter vr3 dc = 0
alter vhys dc = $&hi
op
let hys = vmid - (v(thp) - v(thn))
let pw = -i(vvdd) * @VDD@
echo "TEDAC lsb $&lsb"
echo "TEDAC min_step $&minstep"
echo "TEDAC full_scale $&vprev"
echo "TEDAC trim_lo $&trim_lo"
echo "TEDAC trim_hi $&trim_hi"
echo "TEDAC hys $&hys"
echo "TEDAC power $&pw"
quit
.endc
.end
