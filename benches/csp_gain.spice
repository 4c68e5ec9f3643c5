* TEDAC bench: csp_gain (charge gain, linearity 5-100 fC, rise time 10-90 %, overshoot, tau_f, TP injection)
* Placeholders: @PDKLIB@ @CORNER@ @DUT@ @VDD@ @TEMP@ @CDET@ (detector capacitance, e.g. 10p) @CLOAD@ (OUT load, e.g. 0.15p)
* Detector model (ideal, bench only): Cdet from IN to ground and a 1 ns current pulse that pulls Q out of IN
* (negative input charge, electrons); the pulse amplitude is changed with `alter` between runs.
* The reference current IBIAS (10 uA into the pin) comes from its own supply VDDREF, so I(VDD) is the block's own.
* All figures are taken only if the operating point passes the pin-sanity guard (else nan); op_tries = DC attempts.
* Printed (SI): gain_<q>fc [V/C] for q = 5 10 20 50 100; lin_err_pct (max |V-kQ|/(k*100fC) in %, k = LSQ
* slope through the origin); rise_<q>fc and rise_max [s]; overshoot [fraction, peak vs the extrapolated
* exponential tail, <=0 = none]; tauf [s] (fitted decay of the 5 fC step); gain_tp20 [V/C] (20 fC injected by
* a 20fC/Cinj_nom step on TP, Cinj_nom = 103.1 fF); vout_dc [V]; idd [A]; iref [A]; power [W] (VDD and VDDREF);
* ac_peak = max over 1-3000 MHz of |Zt(f)|*2*pi*f*Cf_nom (Zt = OUT/I(IN) transimpedance, Cf_nom = 0.5155 pF): 1 = ideal
* integrator, no peaking; a 2nd-order closed loop with 45 deg phase margin peaks at ~1.3; f_3db_ac [Hz] where it falls to 0.707.
.lib @PDKLIB@ @CORNER@
.include @DUT@
.param pvdd=@VDD@
.temp @TEMP@
.options method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-17 noopiter
* start-point hints for the operating point (the DC loop through Rf has a spurious gmin-stepping solution)
.nodeset v(IN)={0.47*pvdd} v(OUT)={0.55*pvdd}

Vvss VSS 0 0
Vvdd VDD 0 {pvdd}
Vvref VDDREF 0 {pvdd}
Iref VDDREF IBIAS 10u
Ven EN 0 {pvdd}
* TP: held at 0 for the current-pulse runs; for the TP run it falls at 300 ns (1 ns edge) from 20fC/Cinj_nom to 0,
* which injects -20 fC (electrons) through Cinj
Vtp TP 0 PWL(0 0 299.5n 0 300.5n 0)
Cdet IN 0 @CDET@
Cload OUT 0 @CLOAD@
* 1 ns current pulse (trapezoid area = I * 1 ns) at t0 = 300 ns
Iin IN 0 DC 0 AC 1 PULSE(0 5u 299.95n 0.1n 0.1n 0.9n 1)
Xdut IN OUT TP EN IBIAS VDD VSS csp

.control
set wr_singlescale
* --- operating-point guard: the res_xhigh_po model (voltage-dependent end resistances) can let Newton stop on
* a non-physical point of the high-impedance Rf chain; check the pins and retry with another DC algorithm.
* Every later transient is checked to start from this OP (v(out) at t=0 within 2 mV).
let pv = @VDD@
let opok = 0
let ntry = 0
* each try from a fresh circuit (reset: the deck's options again) with one DC algorithm; which one lands on
* the true point depends on corner, supply and temperature (fs/1.8 V/85 C: only direct Newton does)
while (opok eq 0) and (ntry lt 6)
* the same seed before every reset: at a mismatch corner (tt_mm, mc) each try is the same sample (the
* deck has no seed parameter: seed 1)
  setseed 1
  reset
  if ntry eq 1
    option noopiter=0
  end
  if ntry eq 2
    option gminsteps=0
  end
  if ntry eq 3
    option gmin=1e-10
  end
  if ntry eq 4
    option rshunt=1e13
  end
  if ntry eq 5
    option gmin=1e-11
  end
  let ntry = ntry + 1
  op
  let vi = v(in)
  let vo = v(out)
  let id = -i(vvdd)
  let opok = (vi gt 0.15) and (vi lt pv - 0.3) and (vo gt vi - 0.05) and (vo lt vi + 0.6) and (id gt 2e-5) and (id lt 3e-3)
  set s_vo = $&vo
end
set s_opok = $&opok
* later analyses: direct Newton first, from this OP (with noopiter, a tran after a retried OP was seen to
* gmin-step to another, false point: gain nan at fs/1.8 V/27 C)
option noopiter=0
echo "TEDAC op_tries $&ntry"
setplot const
let t0 = 300e-9
let qs = vector(5)
let qs[0] = 5
let qs[1] = 10
let qs[2] = 20
let qs[3] = 50
let qs[4] = 100
let amps = vector(5)
let rises = vector(5)
let okv = vector(5)
let sumqv = 0
let sumqq = 0
let ovs = -1e30
let tauf = -1e30
let k = 0
while k lt 5
  let qq = qs[k]
  let ia = qq*1e-6
  alter @iin[pulse] = [ 0 $&ia 299.95n 0.1n 0.1n 0.9n 1 ]
  tran 0.1n 900n 0 0.5n
  let okv[k] = 0
  let v0 = v(out)[0]
  let opgood = $s_opok and (abs(v0 - $s_vo) lt 2e-3)
  let vb = -1e30
  let vpk = -1e30
  let tpk = -1e30
  meas tran vb avg v(out) from=250n to=299n
  meas tran vpk max v(out) from=300n to=700n
  meas tran tpk max_at v(out) from=300n to=700n
  let amp = vpk - vb
  let amps[k] = amp
  if opgood and (vb gt -1e29) and (vpk gt -1e29) and (amp gt 0)
    let okv[k] = 1
    let v10 = vb + 0.1*amp
    let v90 = vb + 0.9*amp
    let t10 = -1e30
    let t90 = -1e30
    meas tran t10 when v(out)=v10 rise=1 from=299n
    meas tran t90 when v(out)=v90 rise=1 from=299n
    let rises[k] = t90 - t10
    if (t10 lt -1e29) or (t90 lt -1e29)
      let rises[k] = -1e30
    end
    let sumqv = sumqv + qq*1e-15*amp
    let sumqq = sumqq + qq*1e-15*qq*1e-15
    if k eq 0
* overshoot and tau_f from the 5 fC step: fit the tail at t0+150 ns and t0+400 ns
      let va = -1e30
      let vc = -1e30
      meas tran va find v(out) at=450n
      meas tran vc find v(out) at=700n
      if (va gt -1e29) and (vc gt -1e29) and (va - vb gt 0) and (vc - vb gt 0) and (va gt vc)
        let tauf = 250e-9/ln((va - vb)/(vc - vb))
        let vext = (va - vb)*exp((450e-9 - tpk)/tauf)
        let ovs = amp/vext - 1
      end
    end
  else
    let rises[k] = -1e30
  end
  let k = k + 1
end
* TP injection, 20 fC
alter @iin[pulse] = [ 0 0 299.95n 0.1n 0.1n 0.9n 1 ]
let vst = 20e-15/103.1e-15
alter @vtp[pwl] = [ 0 $&vst 299.5n $&vst 300.5n 0 ]
tran 0.1n 600n 0 0.5n
let v0 = v(out)[0]
let opgood = $s_opok and (abs(v0 - $s_vo) lt 2e-3)
let vbt = -1e30
let vpt = -1e30
meas tran vbt avg v(out) from=250n to=299n
meas tran vpt max v(out) from=300n to=600n
let idd = -1e30
let iref = -1e30
meas tran idd avg i(vvdd) from=100n to=299n
meas tran iref avg i(vvref) from=100n to=299n

let allok = 1
if okv[0]
  let g = amps[0]/5e-15
  echo "TEDAC gain_5fc $&g"
else
  echo "TEDAC gain_5fc nan"
  let allok = 0
end
if rises[0] gt -1e29
  let r = rises[0]
  echo "TEDAC rise_5fc $&r"
else
  echo "TEDAC rise_5fc nan"
  let allok = 0
end
if okv[1]
  let g = amps[1]/10e-15
  echo "TEDAC gain_10fc $&g"
else
  echo "TEDAC gain_10fc nan"
  let allok = 0
end
if rises[1] gt -1e29
  let r = rises[1]
  echo "TEDAC rise_10fc $&r"
else
  echo "TEDAC rise_10fc nan"
  let allok = 0
end
if okv[2]
  let g = amps[2]/20e-15
  echo "TEDAC gain_20fc $&g"
else
  echo "TEDAC gain_20fc nan"
  let allok = 0
end
if rises[2] gt -1e29
  let r = rises[2]
  echo "TEDAC rise_20fc $&r"
else
  echo "TEDAC rise_20fc nan"
  let allok = 0
end
if okv[3]
  let g = amps[3]/50e-15
  echo "TEDAC gain_50fc $&g"
else
  echo "TEDAC gain_50fc nan"
  let allok = 0
end
if rises[3] gt -1e29
  let r = rises[3]
  echo "TEDAC rise_50fc $&r"
else
  echo "TEDAC rise_50fc nan"
  let allok = 0
end
if okv[4]
  let g = amps[4]/100e-15
  echo "TEDAC gain_100fc $&g"
else
  echo "TEDAC gain_100fc nan"
  let allok = 0
end
if rises[4] gt -1e29
  let r = rises[4]
  echo "TEDAC rise_100fc $&r"
else
  echo "TEDAC rise_100fc nan"
  let allok = 0
end
if allok
  let kfit = sumqv/sumqq
  let maxd = 0
  let rmax = 0
  let k = 0
  while k lt 5
    let d = abs(amps[k] - kfit*qs[k]*1e-15)
    if d gt maxd
      let maxd = d
    end
    if rises[k] gt rmax
      let rmax = rises[k]
    end
    let k = k + 1
  end
  let lin = 100*maxd/(kfit*100e-15)
  echo "TEDAC gain_fit $&kfit"
  echo "TEDAC lin_err_pct $&lin"
  echo "TEDAC rise_max $&rmax"
else
  echo "TEDAC gain_fit nan"
  echo "TEDAC lin_err_pct nan"
  echo "TEDAC rise_max nan"
end
if ovs gt -1e29
  echo "TEDAC overshoot $&ovs"
  echo "TEDAC tauf $&tauf"
else
  echo "TEDAC overshoot nan"
  echo "TEDAC tauf nan"
end
if opgood and (vbt gt -1e29) and (vpt gt -1e29)
  let gt = (vpt - vbt)/20e-15
  echo "TEDAC gain_tp20 $&gt"
  echo "TEDAC vout_dc $&vbt"
else
  echo "TEDAC gain_tp20 nan"
  echo "TEDAC vout_dc nan"
end
if opgood and (idd gt -1e29) and (iref gt -1e29)
  let x = -idd
  let y = -iref
  let p = (x + y)*@VDD@
  echo "TEDAC idd $&x"
  echo "TEDAC iref $&y"
  echo "TEDAC power $&p"
else
  echo "TEDAC idd nan"
  echo "TEDAC iref nan"
  echo "TEDAC power nan"
end
* closed-loop transimpedance peaking (stability indicator)
ac dec 40 1e6 3e9
let zn = mag(v(out))*2*pi*frequency*0.5155e-12
let apk = vecmax(zn)
let f3 = -1e30
meas ac f3 when zn=0.7071 fall=last
set s_apk = $&apk
set s_f3 = $&f3
setplot const
let apk = $s_apk
let f3 = $s_f3
if $s_opok and (apk gt 0)
  echo "TEDAC ac_peak $&apk"
else
  echo "TEDAC ac_peak nan"
end
if $s_opok and (f3 gt 0)
  echo "TEDAC f_3db_ac $&f3"
else
  echo "TEDAC f_3db_ac nan"
end
.endc
.end
