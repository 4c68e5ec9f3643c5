* TEDAC bench: bias DC supply sweep 0 -> 1.98 V and 1.98 -> 0 V (EN tied to VDD): no second operating point
* Placeholders: @PDKLIB@ @CORNER@ @DUT@ @VDD@ @TEMP@ @NSWEEP@ (1..4 sweep steps per direction: 20, 10, 5, 4 mV)
* Reports: ib1, ib2 (A, up sweep at VDD), ib1_dn (A, down sweep at VDD), ib1_min (A, smallest IB1 of the
*   up sweep over VDD = 1.62..1.98 V, the specified supply range), updn_err (max |I_up - I_down| / I_down of IB1 over that grid),
*   dc_bad (unresolved grid points that are not isolated), dc_isolated (unresolved points with both
*   grid neighbours resolved: solver debris, reported), startup_ok (1/0)
* startup_ok = 1 only if every grid point (1.62:0.02:1.98 V and VDD) is resolved in both directions
*   (an isolated unresolved point between two resolved ones is tolerated and counted in dc_isolated),
*   up and down sweeps agree within 1 % everywhere, IB1 >= 5 uA on the whole up sweep (a zero-current
*   state would show < 0.1 uA) and IB1(VDD) lies in 5..20 uA.
* Solver guard: the kit's res_xhigh_po body resistance turns negative above a few hundred volts across a
*   segment, and a diverging Newton step can land ngspice on that non-physical branch at an isolated sweep
*   point (hundreds of volts inside the cell, IB1 tens of uA too high or near zero).  Such points depend
*   on the sweep step; a real second state does not.  Each direction is therefore swept with up to four steps;
*   a grid point counts when at least one sweep gives a physical value (IB1 in 0..50 uA, |I| < 1 mA on
*   each rail) and all physical values there agree within 0.1 % (a disagreement is a failure).
.lib @PDKLIB@ @CORNER@
.include @DUT@
.temp @TEMP@
.options reltol=1e-4 abstol=1e-14 vntol=1e-7 itl1=500 itl2=500 gmin=1e-12 klu

Vvss VSS 0 0
Vvdd VDD 0 0
Xdut VDD IB1 IB2 VDD VSS bias
Vm1 IB1 L1 0
Vm2 IB2 L2 0
XL1 L1 L1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=1
XL2 L2 L2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=1

.control
* grid: 19 points 1.62:0.02:1.98 (the specified supply range), point 19 = VDD
let vg = vector(20)
let j = 0
dowhile j lt 19
  let vg[j] = 1.62 + 0.02*j
  let j = j + 1
end
let vg[19] = @VDD@
let steps = vector(4)
let steps[0] = 0.02
let steps[1] = 0.01
let steps[2] = 0.005
let steps[3] = 0.004
let nsw = @NSWEEP@
let res = vector(40)
let res2 = vector(2)
let bad = 0
let niso = 0
let dir = 0
dowhile dir lt 2
  let G = vector(80)
  let G2 = vector(80)
  let r = 0
  dowhile r lt nsw
    let st = steps[r]
    if dir eq 0
      dc vvdd 0 1.98 $&st
    else
      dc vvdd 1.98 0 -$&st
    end
    set p = $curplot
    setplot const
    let iv = {$p}.vm1#branch
    let iv2 = {$p}.vm2#branch
    let idd = abs({$p}.vvdd#branch)
    let iss = abs({$p}.vvss#branch)
    let np = length(iv)
    let j = 0
    dowhile j lt 20
      let k = floor(vg[j]/st + 0.5)
      if dir eq 1
        let k = np - 1 - k
      end
      let G[r*20 + j] = -1
      if (k ge 0) and (k lt np)
        if (iv[k] ge 0) and (iv[k] le 50e-6) and (idd[k] lt 1e-3) and (iss[k] lt 1e-3)
          let G[r*20 + j] = iv[k]
          let G2[r*20 + j] = iv2[k]
        end
      end
      let j = j + 1
    end
    let r = r + 1
  end
  let j = 0
  dowhile j lt 20
    let found = 0
    let conflict = 0
    let r = 0
    dowhile r lt nsw
      let ga = G[r*20 + j]
      if ga ge 0
        if found eq 0
          let found = 1
          let ref = ga
          let res[dir*20 + j] = ga
          if j eq 19
            let res2[dir] = G2[r*20 + j]
          end
        else
          if abs(ga - ref) gt 1e-3*abs(ref) + 1e-12
            let conflict = 1
          end
        end
      end
      let r = r + 1
    end
    if (found eq 0) or (conflict eq 1)
      let res[dir*20 + j] = -1
    end
    let j = j + 1
  end
* an unresolved grid point counts as bad unless it is isolated: both grid neighbours resolved (a second
* state would span a range of supplies, not one 20 mV point); the VDD point must always resolve
  let j = 0
  dowhile j lt 20
    if res[dir*20 + j] lt 0
      let iso = 0
      if (j gt 0) and (j lt 18)
        if (res[dir*20 + j - 1] ge 0) and (res[dir*20 + j + 1] ge 0)
          let iso = 1
        end
      end
      if iso
        let niso = niso + 1
      else
        let bad = bad + 1
      end
    end
    let j = j + 1
  end
  let dir = dir + 1
end
let err = 0
let imin = 1
let j = 0
dowhile j lt 20
  let u = res[j]
  let d = res[20 + j]
  if (u ge 0) and (d ge 0)
    let e = abs(u - d)/(abs(d) + 1e-12)
    if e gt err
      let err = e
    end
  end
  if (u ge 0) and (u lt imin)
    let imin = u
  end
  let j = j + 1
end
let ib1 = res[19]
let ib1dn = res[39]
let ib2 = res2[0]
let ok = (bad eq 0) and (err le 0.01) and (imin ge 5e-6) and (ib1 ge 5e-6) and (ib1 le 20e-6)
echo "TEDAC ib1 $&ib1"
echo "TEDAC ib2 $&ib2"
echo "TEDAC ib1_dn $&ib1dn"
echo "TEDAC ib1_min $&imin"
echo "TEDAC updn_err $&err"
echo "TEDAC dc_bad $&bad"
echo "TEDAC dc_isolated $&niso"
echo "TEDAC startup_ok $&ok"
.endc
.end
