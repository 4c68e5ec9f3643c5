* TEDAC bench: csp_mc (fixed-seed mismatch Monte Carlo of the CSP output DC level)
* Placeholders: @PDKLIB@ @CORNER@ (use tt_mm: mismatch only; or mc: process + mismatch) @DUT@ @VDD@ @TEMP@
*   @CDET@ (e.g. 10p) @NMC@ (number of runs, e.g. 30) @SEED@ (first seed, e.g. 1; run k uses seed @SEED@+k-1)
* Each run: setseed, reset (re-samples the mismatch), operating point with the pin-sanity guard below.
* Printed (SI): vout_mean, vout_sigma (sample std, N-1), vout_min, vout_max, vin_mean, vin_sigma [V],
* idd_mean [A], mc_ok (runs with a valid OP), mc_n (runs attempted); one "TEDAC_RUN run seed vout vin ok tries" line per run
.lib @PDKLIB@ @CORNER@
.include @DUT@
.param pvdd=@VDD@
.temp @TEMP@
.options method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 noopiter
* start-point hints for the operating point
.nodeset v(IN)={0.47*pvdd} v(OUT)={0.55*pvdd}

Vvss VSS 0 0
Vvdd VDD 0 {pvdd}
Vvref VDDREF 0 {pvdd}
Iref VDDREF IBIAS 10u
Ven EN 0 {pvdd}
Vtp TP 0 0
Cdet IN 0 @CDET@
Xdut IN OUT TP EN IBIAS VDD VSS csp

.control
let nmc = @NMC@
let seed0 = @SEED@
let pv = @VDD@
let vouts = vector(nmc)
let vins = vector(nmc)
let idds = vector(nmc)
let oks = vector(nmc)
let run = 1
while run le nmc
  let sd = seed0 + run - 1
  setseed $&sd
  reset
* operating-point guard (see csp_gain.spice): pins must be sane, else retry with another DC algorithm
  let opok = 0
  let ntry = 0
  while (opok eq 0) and (ntry lt 4)
    if ntry eq 1
      option gminsteps=0
    end
    if ntry eq 2
      option rshunt=1e13
    end
    if ntry eq 3
      option gmin=1e-11
    end
    let ntry = ntry + 1
    op
    let vi = v(in)
    let vo = v(out)
    let id = -i(vvdd)
    let opok = (vi gt 0.15) and (vi lt pv - 0.3) and (vo gt vi - 0.05) and (vo lt vi + 0.6) and (id gt 2e-5) and (id lt 3e-3)
  end
  let vouts[run-1] = vo
  let vins[run-1] = vi
  let idds[run-1] = id
  let oks[run-1] = opok
  echo "TEDAC_RUN $&run $&sd $&vo $&vi $&opok $&ntry"
  destroy
  let run = run + 1
end
let nok = mean(oks)*nmc
echo "TEDAC mc_n $&nmc"
echo "TEDAC mc_ok $&nok"
if nok gt 1
  let w = oks/nok
  let m = mean(vouts*w)*nmc
  let s = sqrt(mean(oks*(vouts - m)^2)*nmc/(nok - 1))
  let mi = mean(vins*w)*nmc
  let si = sqrt(mean(oks*(vins - mi)^2)*nmc/(nok - 1))
  let md = mean(idds*w)*nmc
  let big = 1e3*(1 - oks)
  let vmin = vecmin(vouts + big)
  let vmax = vecmax(vouts - big)
  echo "TEDAC vout_mean $&m"
  echo "TEDAC vout_sigma $&s"
  echo "TEDAC vout_min $&vmin"
  echo "TEDAC vout_max $&vmax"
  echo "TEDAC vin_mean $&mi"
  echo "TEDAC vin_sigma $&si"
  echo "TEDAC idd_mean $&md"
else
  echo "TEDAC vout_mean nan"
  echo "TEDAC vout_sigma nan"
  echo "TEDAC vout_min nan"
  echo "TEDAC vout_max nan"
  echo "TEDAC vin_mean nan"
  echo "TEDAC vin_sigma nan"
  echo "TEDAC idd_mean nan"
end
.endc
.end
