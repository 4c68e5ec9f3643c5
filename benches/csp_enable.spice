* TEDAC bench: csp_enable (standby current with EN low; settling of OUT after EN rises)
* Placeholders: @PDKLIB@ @CORNER@ @DUT@ @VDD@ @TEMP@ @CDET@ (e.g. 10p) @CLOAD@ (e.g. 0.15p)
*   @IREFSTBY@ = reference current fed to IBIAS while EN is low: 0 (the channel's bias core is off in standby,
*   the nominal case) or 10u (reference left on, to show the block itself still draws only leakage from VDD).
* Sequence: EN low from 0 to 10 us (standby), EN rises at 10 us (1 ns edge), the reference current steps to
* 10 uA at the same instant; simulated to 20 us. Final value = mean OUT over 19.5-20 us.
* Printed (SI): istby_vdd [A] (VDD pin, mean over 9-10 us), istby_ref [A] (reference supply), istby_total [A],
* vout_stby [V], t_settle [s] (time after EN rises after which |OUT - final| <= 1 mV for good),
* vout_final [V], ion_vdd [A] (VDD pin after settling)
.lib @PDKLIB@ @CORNER@
.include @DUT@
.param pvdd=@VDD@ irs=@IREFSTBY@
.temp @TEMP@
.options method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-17

Vvss VSS 0 0
Vvdd VDD 0 {pvdd}
Vvref VDDREF 0 {pvdd}
Iref VDDREF IBIAS PWL(0 {irs} 10u {irs} 10.001u 10u)
Ven EN 0 PWL(0 0 10u 0 10.001u {pvdd})
Vtp TP 0 0
Cdet IN 0 @CDET@
Cload OUT 0 @CLOAD@
Xdut IN OUT TP EN IBIAS VDD VSS csp

.control
set wr_singlescale
* DC guard: with EN low most nodes hang on off devices and the res_xhigh_po end-resistance model; Newton was
* seen to stop on a false point (bleed node at 217 V, 12 mA from VDD at fs/1.8 V/-40 C; gmin stepping finds the true one).  A true standby
* point draws leakage only: retry from a fresh circuit with another DC algorithm while VDD gives > 100 uA.
let opok = 0
let ntry = 0
while (opok eq 0) and (ntry lt 4)
* the same seed before every reset: at a mismatch corner (tt_mm, mc) each try is the same sample (the
* deck has no seed parameter: seed 1)
  setseed 1
  reset
  if ntry eq 1
    option noopiter
  end
  if ntry eq 2
    option noopiter gminsteps=0
  end
  if ntry eq 3
    option gmin=1e-11
  end
  let ntry = ntry + 1
  tran 1n 20u 0 2n
  let opok = abs(i(vvdd)[0]) lt 1e-4
end
echo "TEDAC op_tries $&ntry"
let isb = -1e30
let isr = -1e30
let vsb = -1e30
let vfin = -1e30
let ion = -1e30
meas tran isb avg i(vvdd) from=9u to=10u
meas tran isr avg i(vvref) from=9u to=10u
meas tran vsb avg v(out) from=9u to=10u
meas tran vfin avg v(out) from=19.5u to=20u
meas tran ion avg i(vvdd) from=19.5u to=20u
if opok and (isb gt -1e29) and (isr gt -1e29)
  let a = -isb
  let b = -isr
  let c = a + b
  echo "TEDAC istby_vdd $&a"
  echo "TEDAC istby_ref $&b"
  echo "TEDAC istby_total $&c"
else
  echo "TEDAC istby_vdd nan"
  echo "TEDAC istby_ref nan"
  echo "TEDAC istby_total nan"
end
if vsb gt -1e29
  echo "TEDAC vout_stby $&vsb"
else
  echo "TEDAC vout_stby nan"
end
let tset = -1e30
if vfin gt -1e29
  let err = abs(v(out) - vfin)
  meas tran tlast when err=1m cross=last from=10u
  if tlast gt 10u
    let tset = tlast - 10u
  end
end
if tset gt -1e29
  echo "TEDAC t_settle $&tset"
  echo "TEDAC vout_final $&vfin"
else
  echo "TEDAC t_settle nan"
  echo "TEDAC vout_final nan"
end
if ion gt -1e29
  let x = -ion
  echo "TEDAC ion_vdd $&x"
else
  echo "TEDAC ion_vdd nan"
end
.endc
.end
