* TEDAC threshold bench: comparator + thrdac + biasgen (from the channel netlist) at DC.  INP-INN is the
* comparator input (INN at the shaper's output common mode, from a replica: below); the input-referred threshold is the input at
* which the comparator's preamplifier is balanced (its two load nodes equal), found by 8 secant steps on
* operating points.  Hysteresis is off (HYS at VSS: the rising threshold).  Threshold code from the bench's
* codes (15 = ~30 mV), target @TARGET@ V.
* Per sample (@NMC@ samples, seeds @SEED@...; corner mc = process + mismatch):
*   the trim algorithm a tester runs: threshold measured at trim 0; the DAC difference THP-THN at every
*   trim code gives a predicted code (thr0 + dac(c) - dac(0) closest to the target); the threshold is then
*   MEASURED at that code and the search walks to the neighbouring code in the direction of the residual
*   while the measured |residual| shrinks (at most 6 steps, within -16..+15).  The residual kept is the
*   smallest measured one.  Printed: TEDAC res_S (residual, V) and trim_S (chosen code) per sample; for
*   the first sample also TEDAC thr_lo / thr_mid / thr_hi (threshold at trim -16 / 0 / +15, V).
.lib @PDKLIB@ @CORNER@
.include @NETLIST@
.temp @TEMP@
.param pvdd=@VDD@
.options method=gear reltol=1e-4
Vvdd VDD 0 {pvdd}
Vvss VSS 0 0
Ibsp VDD IBSP 10u
Ven EN VSS {pvdd}
@CODES@
* INN at the shaper's output common mode at this corner/temperature/supply (it follows VDD through the
* shaper's load resistors: 1.05 V at tt/85 C/1.62 V, 1.29 V at tt/27 C/1.8 V, 1.37-1.53 V at 1.98 V), from a
* replica of the buffer (input at its DC level, the AC-coupled node a = VSS) and the shaper (both inputs at
* the buffer output, the delay's DC point d = v) on the same biasgen; a fixed 1.286 V put the comparator
* 0.09-0.24 V off its real input common mode away from 1.8 V (threshold stuck at the secant clamp at 1.62 V)
Xbbr VSS vr vblr ib_bb VDD VSS buffer
Xshr vr vr shp_r shn_r ib_sh VDD VSS shaper
Bcm INN 0 V=0.5*(v(shp_r)+v(shn_r))
Vd INP INN DC 0
Xbg IBSP EN ib_bb ib_sh ib_cmp ib_dac VDD VSS biasgen
Xdac thp thn T0 T1 T2 T3 T4 T5 R0 R1 R2 R3 R4 VSS ib_dac VDD VSS thrdac
Xcmp INP INN thp thn OUT ib_cmp VDD VSS comparator
.control
let s = 1
while s le @NMC@
  let sd = s + @SEED@ - 1
* every sample, the first too: a seed alone does not fix the mismatch sample, the reset after it does
  setseed $&sd
  reset
* straight to gmin stepping: direct Newton never converges on this circuit (the shaper replica and the DAC,
* with their xhigh_po resistors), so its 100 iterations were spent on every op (27 % of the deck's time;
* the same thresholds to 0.1 uV, tt seeds 1-2)
  option noopiter
* ph 0: trim 0 (then predict); ph 1: predicted code; ph 2: walking; ph 3/4: trim -16/+15 (first sample)
  let ph = 0
  let c = 0
  let done = 0
  let nwalk = 0
  let dir = 1
  let cbest = 0
  let rbest = 1
  while done eq 0
    let u = c
    if u lt 0
      let u = u + 32
    end
    let bb = floor(u/16)
    let u = u - 16*bb
    let x = bb*@VDD@
    alter vr4 dc = $&x
    let bb = floor(u/8)
    let u = u - 8*bb
    let x = bb*@VDD@
    alter vr3 dc = $&x
    let bb = floor(u/4)
    let u = u - 4*bb
    let x = bb*@VDD@
    alter vr2 dc = $&x
    let bb = floor(u/2)
    let u = u - 2*bb
    let x = bb*@VDD@
    alter vr1 dc = $&x
    let bb = floor(u/1)
    let u = u - 1*bb
    let x = bb*@VDD@
    alter vr0 dc = $&x
    let va = @TARGET@
    let x = va
    alter vd dc = $&x
    op
    let pp = v(xcmp.xn) - v(xcmp.xp)
    let dd = v(thp) - v(thn)
    set sv = "$&pp"
    set sw = "$&dd"
    setplot const
    destroy all
    let pa = $sv
    let vb = @TARGET@ + 0.002
    let x = vb
    alter vd dc = $&x
    op
    let pp = v(xcmp.xn) - v(xcmp.xp)
    let dd = v(thp) - v(thn)
    set sv = "$&pp"
    set sw = "$&dd"
    setplot const
    destroy all
    let pb = $sv
    let pb_dac = $sw
    let it = 0
    while it lt 8
      let den = pb - pa
      if abs(den) lt 1e-12
        let den = 1e-12
      end
      let vn = vb - pb * (vb - va) / den
      if vn gt @CLAMP_HI@
        let vn = @CLAMP_HI@
      end
      if vn lt @CLAMP_LO@
        let vn = @CLAMP_LO@
      end
      let va = vb
      let pa = pb
      let vb = vn
      let x = vb
      alter vd dc = $&x
      op
      let pp = v(xcmp.xn) - v(xcmp.xp)
      let dd = v(thp) - v(thn)
      set sv = "$&pp"
      set sw = "$&dd"
      setplot const
      destroy all
      let pb = $sv
      let pb_dac = $sw
      let it = it + 1
    end
    let thr = vb
    let r = thr - @TARGET@
    if ph eq 4
      echo "TEDAC thr_hi $&thr"
      let done = 1
    end
    if ph eq 3
      echo "TEDAC thr_lo $&thr"
      let ph = 4
      let c = 15
    end
    if ph eq 2
      if abs(r) lt abs(rbest)
        let rbest = r
        let cbest = c
        let c = c + dir
        let nwalk = nwalk + 1
      else
        let ph = 5
      end
      if c lt -16
        let ph = 5
      end
      if c gt 15
        let ph = 5
      end
      if nwalk gt 6
        let ph = 5
      end
    end
    if ph eq 1
      let rbest = r
      let cbest = c
      if r gt 0
        let dir = -1
      else
        let dir = 1
      end
      let c = c + dir
      let ph = 2
      if c lt -16
        let ph = 5
      end
      if c gt 15
        let ph = 5
      end
    end
    if ph eq 0
      let t0 = thr
      let t0_dac = pb_dac
* the DAC difference at every trim code (input at the target): predicted code
      let best = 0
      let err = 1
      let c = -16
      while c le 15
        let u = c
        if u lt 0
          let u = u + 32
        end
        let bb = floor(u/16)
        let u = u - 16*bb
        let x = bb*@VDD@
        alter vr4 dc = $&x
        let bb = floor(u/8)
        let u = u - 8*bb
        let x = bb*@VDD@
        alter vr3 dc = $&x
        let bb = floor(u/4)
        let u = u - 4*bb
        let x = bb*@VDD@
        alter vr2 dc = $&x
        let bb = floor(u/2)
        let u = u - 2*bb
        let x = bb*@VDD@
        alter vr1 dc = $&x
        let bb = floor(u/1)
        let u = u - 1*bb
        let x = bb*@VDD@
        alter vr0 dc = $&x
        let x = @TARGET@
        alter vd dc = $&x
        op
        let pp = v(xcmp.xn) - v(xcmp.xp)
        let dd = v(thp) - v(thn)
        set sv = "$&pp"
        set sw = "$&dd"
        setplot const
        destroy all
        let q_dac = $sw
        let pred = t0 + q_dac - t0_dac
        let e = abs(pred - @TARGET@)
        if e lt err
          let err = e
          let best = c
        end
        let c = c + 1
      end
      let c = best
      let ph = 1
    end
    if ph eq 5
      echo "TEDAC res_$&s $&rbest"
      echo "TEDAC trim_$&s $&cbest"
      if s eq 1
        echo "TEDAC thr_mid $&t0"
        let ph = 3
        let c = -16
      else
        let done = 1
      end
    end
  end
  let s = s + 1
end
.endc
.end
