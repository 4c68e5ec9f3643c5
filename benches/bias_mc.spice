* TEDAC bench: bias Monte Carlo (mismatch), fixed seeds 1..30, operating point per run
* Placeholders: @PDKLIB@ @CORNER@ (use tt_mm: mismatch only; ss_mm etc. also work) @DUT@ @VDD@ @TEMP@
* Reports: ib1_mean, ib1_sigma, ib2_mean, ib2_sigma (A, over the valid runs), ib1_min, ib1_max (A),
*   ratio_sigma (sigma of IB2/IB1, relative), mc_n (valid runs), mc_fail (runs with no valid
*   running operating point: IB1 < 1 uA, or |I(VDD)| > 1 mA = solver on a non-physical branch),
*   mc_retry (runs whose first op landed on the kit resistor's non-physical branch, IB1 > 50 uA or
*   |I(VDD)| > 1 mA, and were re-solved by a 5 us supply ramp in a transient; its value at 15 us counts)
.lib @PDKLIB@ @CORNER@
.include @DUT@
.temp @TEMP@
.param pvdd=@VDD@
.options reltol=1e-4 abstol=1e-14 vntol=1e-7 itl1=500

Vvss VSS 0 0
Vvdd VDD 0 DC {pvdd} PWL(0 0 5u {pvdd})
Xdut VDD IB1 IB2 VDD VSS bias
Vm1 IB1 L1 0
Vm2 IB2 L2 0
XL1 L1 L1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=1
XL2 L2 L2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=1

.control
let nrun = 30
let a1 = vector(30)
let a2 = vector(30)
let n = 0
let nf = 0
let nretry = 0
let run = 1
dowhile run le nrun
  setseed $&run
  reset
  op
  set p = $curplot
  setplot const
  let i1 = {$p}.vm1#branch
  let i2 = {$p}.vm2#branch
  let idd = abs({$p}.vvdd#branch)
  if (i1 lt 1e-6) or (idd gt 1e-3) or (i1 gt 50e-6)
*   a Newton landing on the kit resistor's non-physical branch: ramp the supply up instead (tran)
    let nretry = nretry + 1
    tran 10n 15u 0 20n
    set p = $curplot
    setplot const
    let nl = length({$p}.vm1#branch) - 1
    let i1 = {$p}.vm1#branch[nl]
    let i2 = {$p}.vm2#branch[nl]
    let idd = abs({$p}.vvdd#branch[nl])
  end
  if (i1 gt 1e-6) and (idd lt 1e-3) and (i1 lt 50e-6)
    let a1[n] = i1
    let a2[n] = i2
    let n = n + 1
  else
    let nf = nf + 1
  end
  let run = run + 1
end
if n ge 2
  let m1 = 0
  let m2 = 0
  let mr = 0
  let k = 0
  dowhile k lt n
    let m1 = m1 + a1[k]/n
    let m2 = m2 + a2[k]/n
    let mr = mr + a2[k]/a1[k]/n
    let k = k + 1
  end
  let s1 = 0
  let s2 = 0
  let sr = 0
  let lo = a1[0]
  let hi = a1[0]
  let k = 0
  dowhile k lt n
    let s1 = s1 + (a1[k]-m1)^2/(n-1)
    let s2 = s2 + (a2[k]-m2)^2/(n-1)
    let sr = sr + (a2[k]/a1[k]-mr)^2/(n-1)
    if a1[k] lt lo
      let lo = a1[k]
    end
    if a1[k] gt hi
      let hi = a1[k]
    end
    let k = k + 1
  end
  let s1 = sqrt(s1)
  let s2 = sqrt(s2)
  let sr = sqrt(sr)/mr
  echo "TEDAC ib1_mean $&m1"
  echo "TEDAC ib1_sigma $&s1"
  echo "TEDAC ib2_mean $&m2"
  echo "TEDAC ib2_sigma $&s2"
  echo "TEDAC ib1_min $&lo"
  echo "TEDAC ib1_max $&hi"
  echo "TEDAC ratio_sigma $&sr"
else
  echo "TEDAC ib1_mean nan"
  echo "TEDAC ib1_sigma nan"
  echo "TEDAC ib2_mean nan"
  echo "TEDAC ib2_sigma nan"
  echo "TEDAC ib1_min nan"
  echo "TEDAC ib1_max nan"
  echo "TEDAC ratio_sigma nan"
end
echo "TEDAC mc_n $&n"
echo "TEDAC mc_fail $&nf"
echo "TEDAC mc_retry $&nretry"
.endc
.end
