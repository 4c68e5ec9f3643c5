* TEDAC bench: csp_noise (CSP-level ENC through an ideal CR-RC bench filter)
* Placeholders: @PDKLIB@ @CORNER@ @DUT@ @VDD@ @TEMP@ @CDET@ (detector capacitance, e.g. 10p) @CLOAD@ (OUT load,
* e.g. 0.15p) @TSH@ (CR-RC time constant = peaking time of the bench filter, e.g. 16n)
* The filter (unity buffers E1/E2, CR then RC, tau = @TSH@, noiseless R) exists only in this bench.
* ENC [electrons] = sqrt(integral 1 kHz-10 GHz of the filter-output noise PSD) / (filter peak per electron),
* the peak taken from a transient with a 1 ns, 5 fC current pulse at the same corner.
* Printed (SI): enc [e-], vnoise_out [V rms at the filter output], gain_filt [V per electron],
* tpeak_filt [s, filter peak after the injection], op_tries (DC attempts of the operating-point guard)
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
* 5 fC of electrons (current pulled out of IN), 1 ns, at 200 ns
Iin IN 0 DC 0 AC 0 PULSE(0 5u 199.95n 0.1n 0.1n 0.9n 1)
Xdut IN OUT TP EN IBIAS VDD VSS csp
* ideal CR-RC bench filter (not part of the block)
E1 f1 0 OUT 0 1
C1 f1 f2 {tsh/rfl}
R1 f2 0 {rfl} noisy=0
E2 f3 0 f2 0 1
R2 f3 fo {rfl} noisy=0
C2 fo 0 {tsh/rfl}

.control
set wr_singlescale
let pv = @VDD@
* --- operating-point guard: the res_xhigh_po model (voltage-dependent end resistances) can let Newton stop
* on a non-physical point of the Rf chain; check the pins after every OP and retry with another DC algorithm
let opok = 0
let ntry = 0
let enc = -1e30
let vn = -1e30
let gain = -1e30
let tp = -1e30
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
  set s_vi = $&vi
  set s_vo = $&vo
  let opok = (vi gt 0.15) and (vi lt pv - 0.3) and (vo gt vi - 0.05) and (vo lt vi + 0.6) and (id gt 2e-5) and (id lt 3e-3)
  set s_ok = $&opok
  if opok
* later analyses: direct Newton first, from this OP (with noopiter, a tran after a retried OP was seen to
* gmin-step to another, false point: gain nan at fs/1.8 V/27 C)
    option noopiter=0
    tran 0.1n 500n 0 0.5n
    let v0 = v(out)[0]
    let opok = abs(v0 - $s_vo) lt 1e-3
    set s_ok = $&opok
    let vb = -1e30
    let vpk = -1e30
    let tpk = -1e30
    meas tran vb avg v(fo) from=150n to=199n
    meas tran vpk max v(fo) from=200n to=500n
    meas tran tpk max_at v(fo) from=200n to=500n
    set s_gain = -1e30
    if (vb gt -1e29) and (vpk gt -1e29)
      let g = (vpk - vb)/(5e-15/1.602176634e-19)
      set s_gain = $&g
      let tpp = tpk - 200e-9
      set s_tp = $&tpp
    end
    noise v(fo) Iin dec 40 1k 10G
    let vnt = onoise_total
    set s_vn = $&vnt
* post-check: the OP that the noise analysis used is recomputed with the same options
    op
    let vi2 = v(in)
    let vo2 = v(out)
    if (abs(vi2 - $s_vi) gt 1e-3) or (abs(vo2 - $s_vo) gt 1e-3)
      set s_ok = 0
    end
  end
  let opok = $s_ok
end
if opok
  let gain = $s_gain
  let vn = $s_vn
  let tp = $s_tp
end
if (gain gt 0) and (vn gt 0)
  let enc = vn/gain
  echo "TEDAC enc $&enc"
  echo "TEDAC vnoise_out $&vn"
  echo "TEDAC gain_filt $&gain"
  echo "TEDAC tpeak_filt $&tp"
else
  echo "TEDAC enc nan"
  echo "TEDAC vnoise_out nan"
  echo "TEDAC gain_filt nan"
  echo "TEDAC tpeak_filt nan"
end
echo "TEDAC op_tries $&ntry"
.endc
.end
