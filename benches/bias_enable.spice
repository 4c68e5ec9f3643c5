* TEDAC bench: bias enable / standby. EN low 0..10 us (standby), EN rises at 10 us (10 ns edge), run to 30 us
* Placeholders: @PDKLIB@ @CORNER@ @DUT@ @VDD@ @TEMP@
* Reports: istby (A, total VDD current with EN low, mean 5..10 us; includes the load diodes),
*          ib1 / ib2 (A, final, mean 28..30 us), ib1_stby (A, IB1 with EN low),
*          t_wake (s, from EN crossing VDD/2 to the last time IB1 leaves final +-1 %),
*          t_wake2 (s, the same for IB2), idd_on (A, total VDD current enabled, 28..30 us)
.lib @PDKLIB@ @CORNER@
.include @DUT@
.temp @TEMP@
.param pvdd=@VDD@
.options method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 gmin=1e-15

Vvss VSS 0 0
Vvdd VDD 0 {pvdd}
Ven EN 0 PWL(0 0 10u 0 10.01u {pvdd})
Xdut EN IB1 IB2 VDD VSS bias
Vm1 IB1 L1 0
Vm2 IB2 L2 0
XL1 L1 L1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=1
XL2 L2 L2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=1

.control
tran 1n 30u 0 5n
let vh = @VDD@/2
let istby = -1e30
let ib1s = -1e30
let ib1 = -1e30
let ib2 = -1e30
let iddon = -1e30
let ten = -1e30
meas tran istby avg i(vvdd) from=5u to=10u
meas tran ib1s avg i(vm1) from=5u to=10u
meas tran ib1 avg i(vm1) from=28u to=30u
meas tran ib2 avg i(vm2) from=28u to=30u
meas tran iddon avg i(vvdd) from=28u to=30u
meas tran ten when v(en)=vh rise=1
if istby gt -1e29
  let x = -istby
  echo "TEDAC istby $&x"
  echo "TEDAC ib1_stby $&ib1s"
else
  echo "TEDAC istby nan"
  echo "TEDAC ib1_stby nan"
end
if iddon gt -1e29
  let x = -iddon
  echo "TEDAC idd_on $&x"
else
  echo "TEDAC idd_on nan"
end
* wake-up: last crossing of the +-1 % band edges after EN rises; a band edge never crossed does not count
let okw = (ib1 gt 1e-7) and (ten gt -1e29)
if okw
  echo "TEDAC ib1 $&ib1"
  let hi = 1.01*ib1
  let lo = 0.99*ib1
  let th = -1e30
  let tl = -1e30
  meas tran th when i(vm1)=hi cross=LAST
  meas tran tl when i(vm1)=lo cross=LAST
  let tw = th
  if tl gt tw
    let tw = tl
  end
  if tw gt -1e29
    let tw = tw - ten
    echo "TEDAC t_wake $&tw"
  else
    echo "TEDAC t_wake nan"
  end
else
  echo "TEDAC ib1 nan"
  echo "TEDAC t_wake nan"
end
let okw2 = (ib2 gt 1e-7) and (ten gt -1e29)
if okw2
  echo "TEDAC ib2 $&ib2"
  let hi2 = 1.01*ib2
  let lo2 = 0.99*ib2
  let th2 = -1e30
  let tl2 = -1e30
  meas tran th2 when i(vm2)=hi2 cross=LAST
  meas tran tl2 when i(vm2)=lo2 cross=LAST
  let tw2 = th2
  if tl2 gt tw2
    let tw2 = tl2
  end
  if tw2 gt -1e29
    let tw2 = tw2 - ten
    echo "TEDAC t_wake2 $&tw2"
  else
    echo "TEDAC t_wake2 nan"
  end
else
  echo "TEDAC ib2 nan"
  echo "TEDAC t_wake2 nan"
end
.endc
.end
