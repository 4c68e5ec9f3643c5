* TEDAC threshold bench: comparator + thrdac + biasgen (from the channel netlist) at DC.  INP-INN is the
* comparator input (INN at the shaper's output common mode); the input-referred threshold is the input at
* which the comparator's preamplifier is balanced (its two load nodes equal), found by 8 secant steps on
* operating points.  Hysteresis is off (HYS at VSS: the rising threshold).  Threshold code from the bench's
* codes (15 = ~30 mV), target @TARGET@ V.
* Per sample (@NMC@ samples, seeds @SEED@...; corner mc = process + mismatch):
*   threshold at trim 0; the DAC difference THP-THN at every trim code; the trim chosen as the code whose
*   predicted threshold (thr0 + dac(c) - dac(0)) is closest to the target; the threshold re-measured at
*   that code.  Printed: TEDAC res_S (residual, V) per sample; for the first sample also
*   TEDAC thr_lo / thr_mid / thr_hi (threshold at trim -16 / 0 / +15, V).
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
Vcm INN 0 1.286
Vd INP INN DC 0
Xbg IBSP EN ib_bb ib_sh ib_cmp ib_dac VDD VSS biasgen
Xdac thp thn T0 T1 T2 T3 T4 T5 R0 R1 R2 R3 R4 VSS ib_dac VDD VSS thrdac
Xcmp INP INN thp thn OUT ib_cmp VDD VSS comparator
.control
let s = 1
while s le @NMC@
  let sd = s + @SEED@ - 1
  setseed $&sd
  if @NMC@ gt 1
    reset
  end
  let c = 0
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
  let pa_dac = $sw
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
    if vn gt 0.2
      let vn = 0.2
    end
    if vn lt -0.15
      let vn = -0.15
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
  let t0 = vb
  let t0_dac = pb_dac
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
    let q = $sv
    let q_dac = $sw
    let pred = t0 + q_dac - t0_dac
    let e = abs(pred - @TARGET@)
    if e lt err
      let err = e
      let best = c
    end
    let c = c + 1
  end
  let u = best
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
  let pa_dac = $sw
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
    if vn gt 0.2
      let vn = 0.2
    end
    if vn lt -0.15
      let vn = -0.15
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
  let tb = vb
  let tb_dac = pb_dac
  let res = tb - @TARGET@
  echo "TEDAC res_$&s $&res"
  if s eq 1
    echo "TEDAC thr_mid $&t0"
    echo "TEDAC trim_best $&best"
    let c = -16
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
    let pa_dac = $sw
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
      if vn gt 0.2
        let vn = 0.2
      end
      if vn lt -0.15
        let vn = -0.15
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
    let tlo = vb
    let tlo_dac = pb_dac
    echo "TEDAC thr_lo $&tlo"
    let c = 15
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
    let pa_dac = $sw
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
      if vn gt 0.2
        let vn = 0.2
      end
      if vn lt -0.15
        let vn = -0.15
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
    let thi = vb
    let thi_dac = pb_dac
    echo "TEDAC thr_hi $&thi"
  end
  let s = s + 1
end
.endc
.end
