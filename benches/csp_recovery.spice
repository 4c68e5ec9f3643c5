* TEDAC bench: csp_recovery (100 fC hit, then 5 fC 1 us later; 1 MHz x 100 fC train)
* Placeholders: @PDKLIB@ @CORNER@ @DUT@ @VDD@ @TEMP@ @CDET@ (e.g. 10p) @CLOAD@ (e.g. 0.15p) @TSH@ (bench CR-RC tau, e.g. 16n)
* Runs (1 ns current pulses pulling charge out of IN = electrons):
*   A: 100 fC at 0.3 us and 5 fC at 1.3 us;  B: the 100 fC alone;  C: the 5 fC alone;
*   D: 100 fC every 1 us from 0.3 us to 9.3 us (1 MHz rate, 10 hits).
* The 5 fC amplitude after the big hit is V_A(t) - V_B(t) at the time t of the 5 fC peak of run C (the
* superposition residual: it measures the CSP's small-signal gain while it still carries the 100 fC tail);
* the same is done on an ideal CR-RC bench filter (tau = @TSH@, not part of the block) at its peak.
* Printed (SI): amp5_alone, amp5_after [V], rec_err_pct [%] (CSP output), rec_err_crrc_pct [%] (filter output),
* rec_err_naive_pct [%] (filter peak minus its value 1 ns before the 5 fC hit, vs alone), vout_max_ab [V] (max OUT in run A), rate_vout_max [V] and rate_vout_min [V] (run D, OUT range),
* rate_amp_first / rate_amp_last [V] (run D, OUT step of the 1st and 10th hit, peak minus the value 1 ns before),
* rate_gain_ratio (last/first), vout_dc [V], op_tries (DC attempts of the operating-point guard)
.lib @PDKLIB@ @CORNER@
.include @DUT@
.param pvdd=@VDD@ tsh=@TSH@ rfl=1k
.temp @TEMP@
.options method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-17 noopiter
* start-point hints for the operating point (the DC loop through Rf has a spurious gmin-stepping solution)
.nodeset v(IN)={0.47*pvdd} v(OUT)={0.55*pvdd}

Vvss VSS 0 0
Vvdd VDD 0 {pvdd}
Vvref VDDREF 0 {pvdd}
Iref VDDREF IBIAS 10u
Ven EN 0 {pvdd}
Vtp TP 0 0
Cdet IN 0 @CDET@
Cload OUT 0 @CLOAD@
* big hit(s) at 0.3 us (period 1 us), small hit at 1.3 us; amplitudes and repeat counts are set with `alter`
Ibig IN 0 PULSE(0 0 299.95n 0.1n 0.1n 0.9n 1u 1)
Ismall IN 0 PULSE(0 5u 1299.95n 0.1n 0.1n 0.9n 1 1)
Xdut IN OUT TP EN IBIAS VDD VSS csp
* ideal CR-RC bench filter (not part of the block)
E1 f1 0 OUT 0 1
C1 f1 f2 {tsh/rfl}
R1 f2 0 {rfl}
E2 f3 0 f2 0 1
R2 f3 fo {rfl}
C2 fo 0 {tsh/rfl}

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
* run C: small alone
tran 0.1n 1.8u 0 0.5n
let v0 = v(out)[0]
set s_okc = $s_opok
if abs(v0 - $s_vo) gt 2e-3
  set s_okc = 0
end
let cb = -1e30
let cpk = -1e30
let ctp = -1e30
let cfb = -1e30
let cfpk = -1e30
let cftp = -1e30
meas tran cb avg v(out) from=1.25u to=1.299u
meas tran cpk max v(out) from=1.3u to=1.5u
meas tran ctp max_at v(out) from=1.3u to=1.5u
meas tran cfb avg v(fo) from=1.25u to=1.299u
meas tran cfpk max v(fo) from=1.3u to=1.5u
meas tran cftp max_at v(fo) from=1.3u to=1.5u
set s_cb = $&cb
set s_cpk = $&cpk
set s_ctp = $&ctp
set s_cfb = $&cfb
set s_cfpk = $&cfpk
set s_cftp = $&cftp
* run B: big alone
alter @ibig[pulse] = [ 0 100u 299.95n 0.1n 0.1n 0.9n 1u 1 ]
alter @ismall[pulse] = [ 0 0 1299.95n 0.1n 0.1n 0.9n 1 1 ]
tran 0.1n 1.8u 0 0.5n
let bv = -1e30
let bf = -1e30
if $s_ctp gt 0
  meas tran bv find v(out) at=$s_ctp
  meas tran bf find v(fo) at=$s_cftp
end
set s_bv = $&bv
set s_bf = $&bf
* run A: both
alter @ismall[pulse] = [ 0 5u 1299.95n 0.1n 0.1n 0.9n 1 1 ]
tran 0.1n 1.8u 0 0.5n
let av = -1e30
let af = -1e30
let amax = -1e30
if $s_ctp gt 0
  meas tran av find v(out) at=$s_ctp
  meas tran af find v(fo) at=$s_cftp
end
let anb = -1e30
let anp = -1e30
meas tran anb find v(fo) at=1.299u
meas tran anp max v(fo) from=1.3u to=1.5u
set s_anb = $&anb
set s_anp = $&anp
meas tran amax max v(out) from=0 to=1.8u
set s_av = $&av
set s_af = $&af
set s_amax = $&amax
* run D: 1 MHz train of 100 fC
alter @ibig[pulse] = [ 0 100u 299.95n 0.1n 0.1n 0.9n 1u 10 ]
alter @ismall[pulse] = [ 0 0 1299.95n 0.1n 0.1n 0.9n 1 1 ]
tran 0.2n 10u 0 1n
let dmax = -1e30
let dmin = -1e30
let d1b = -1e30
let d1p = -1e30
let d10b = -1e30
let d10p = -1e30
meas tran dmax max v(out) from=0.2u to=10u
meas tran dmin min v(out) from=0.2u to=10u
meas tran d1b find v(out) at=299n
meas tran d1p max v(out) from=0.3u to=0.4u
meas tran d10b find v(out) at=9.299u
meas tran d10p max v(out) from=9.3u to=9.4u

let cb = $s_cb
let cpk = $s_cpk
let ctp = $s_ctp
let cfb = $s_cfb
let cfpk = $s_cfpk
let cftp = $s_cftp
let av = $s_av
let bv = $s_bv
let af = $s_af
let bf = $s_bf
let amax = $s_amax
let anb = $s_anb
let anp = $s_anp
let vdc = cb
let okc = $s_okc and (cb gt -1e29) and (cpk gt -1e29) and (ctp gt -1e29) and (cfpk gt -1e29) and (cftp gt -1e29)
let oka = okc and (av gt -1e29) and (bv gt -1e29) and (af gt -1e29) and (bf gt -1e29)
if oka
  let a5 = cpk - cb
  let a5x = av - bv
  let e1 = 100*(a5x - a5)/a5
  let f5 = cfpk - cfb
  let f5x = af - bf
  let e2 = 100*(f5x - f5)/f5
  echo "TEDAC amp5_alone $&a5"
  echo "TEDAC amp5_after $&a5x"
  echo "TEDAC rec_err_pct $&e1"
  echo "TEDAC rec_err_crrc_pct $&e2"
  if (anb gt -1e29) and (anp gt -1e29)
    let e3 = 100*((anp - anb) - f5)/f5
    echo "TEDAC rec_err_naive_pct $&e3"
  else
    echo "TEDAC rec_err_naive_pct nan"
  end
else
  echo "TEDAC rec_err_naive_pct nan"
  echo "TEDAC amp5_alone nan"
  echo "TEDAC amp5_after nan"
  echo "TEDAC rec_err_pct nan"
  echo "TEDAC rec_err_crrc_pct nan"
end
if okc and (amax gt -1e29)
  echo "TEDAC vout_max_ab $&amax"
else
  echo "TEDAC vout_max_ab nan"
end
if $s_opok and (dmax gt -1e29) and (dmin gt -1e29) and (d1b gt -1e29) and (d1p gt -1e29) and (d10b gt -1e29) and (d10p gt -1e29)
  let r1 = d1p - d1b
  let r10 = d10p - d10b
  let rr = r10/r1
  echo "TEDAC rate_vout_max $&dmax"
  echo "TEDAC rate_vout_min $&dmin"
  echo "TEDAC rate_amp_first $&r1"
  echo "TEDAC rate_amp_last $&r10"
  echo "TEDAC rate_gain_ratio $&rr"
else
  echo "TEDAC rate_vout_max nan"
  echo "TEDAC rate_vout_min nan"
  echo "TEDAC rate_amp_first nan"
  echo "TEDAC rate_amp_last nan"
  echo "TEDAC rate_gain_ratio nan"
end
if okc
  echo "TEDAC vout_dc $&vdc"
else
  echo "TEDAC vout_dc nan"
end
.endc
.end
