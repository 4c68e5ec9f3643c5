* TEDAC bench: bias supply ramp 0 -> VDD in TRAMP (EN tied to VDD), start-up check
* Placeholders: @PDKLIB@ @CORNER@ @DUT@ @VDD@ @TEMP@ @TRAMP@ (e.g. 1u or 1m)
* Reports: ib1 (A, mean over the last 2 us of TRAMP + 20 us), ib2 (A), drift (relative change
*          of IB1 over those last 2 us vs the 2 us before), startup_ok (1/0)
* startup_ok = 1 only if IB1 ends in the running window 5..20 uA and has settled (drift <= 1 %)
.lib @PDKLIB@ @CORNER@
.include @DUT@
.temp @TEMP@
.param pvdd=@VDD@ ptr=@TRAMP@
.options method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 gmin=1e-15

Vvss VSS 0 0
Vvdd VDD 0 PWL(0 0 {ptr} {pvdd})
Xdut VDD IB1 IB2 VDD VSS bias
Vm1 IB1 L1 0
Vm2 IB2 L2 0
XL1 L1 L1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=1
XL2 L2 L2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=1

.control
let tr = @TRAMP@
let tstop = tr + 20e-6
let tmax = tstop/4000
if tmax gt 20e-9
  let tmax = 20e-9
end
if tr gt 10e-6
  let tmax = tr/2000
end
let tstep = tmax
tran $&tstep $&tstop 0 $&tmax
let t1 = tstop - 2e-6
let t0 = tstop - 4e-6
let ib1 = -1e30
let ib1b = -1e30
let ib2 = -1e30
meas tran ib1 avg i(vm1) from=$&t1 to=$&tstop
meas tran ib1b avg i(vm1) from=$&t0 to=$&t1
meas tran ib2 avg i(vm2) from=$&t1 to=$&tstop
if (ib1 gt -1e29) and (ib1b gt -1e29) and (ib2 gt -1e29)
  let drift = abs(ib1 - ib1b)/(abs(ib1) + 1e-12)
  let ok = (drift le 0.01) and (ib1 ge 5e-6) and (ib1 le 20e-6)
  echo "TEDAC ib1 $&ib1"
  echo "TEDAC ib2 $&ib2"
  echo "TEDAC drift $&drift"
  echo "TEDAC startup_ok $&ok"
else
  echo "TEDAC ib1 nan"
  echo "TEDAC ib2 nan"
  echo "TEDAC drift nan"
  echo "TEDAC startup_ok 0"
end
.endc
.end
