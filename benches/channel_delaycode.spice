* TEDAC delay-code bench: the channel's delay block (from the channel netlist) driven by a 10 mV step on
* its input at VBL level; 50 % delay of the delay node for every code 0..31.  Printed: TEDAC tdel_K [s].
.lib @PDKLIB@ @CORNER@
.include @NETLIST@
.temp @TEMP@
.param pvdd=@VDD@
.options method=gear reltol=1e-4
Vvdd VDD 0 {pvdd}
Vvss VSS 0 0
@CODES@
Vbl vbl 0 1.03
Vin vin 0 PULSE(1.03 1.04 10n 0.1n 0.1n 1u 2u)
Xdl vin dnode vbl D0 D1 D2 D3 D4 VDD VSS delay
.control
* the case's Monte Carlo sample (corner mc): a seed alone does not fix it, the reset after it does; the
* 32 code transients below then share that one sample (no reset between them)
setseed @SEED@
reset
let k = 0
while k < 32
  let r = k
  let b4 = floor(r/16)
  let r = r - 16*b4
  let b3 = floor(r/8)
  let r = r - 8*b3
  let b2 = floor(r/4)
  let r = r - 4*b2
  let b1 = floor(r/2)
  let b0 = r - 2*b1
  let x = b0*@VDD@
  alter vd0 dc = $&x
  let x = b1*@VDD@
  alter vd1 dc = $&x
  let x = b2*@VDD@
  alter vd2 dc = $&x
  let x = b3*@VDD@
  alter vd3 dc = $&x
  let x = b4*@VDD@
  alter vd4 dc = $&x
  tran 0.02n 200n 0 0.1n
  meas tran tc when v(dnode)=1.035 rise=1
  let td = tc - 10.05n
  let kk = k
  echo "TEDAC tdel_$&kk $&td"
  let k = k + 1
end
.endc
.end
