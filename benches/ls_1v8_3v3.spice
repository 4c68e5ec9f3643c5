* TEDAC bench: ls_1v8_3v3 (1.8 V -> 3.3 V level shifter + pad driver)
* Placeholders: @PDKLIB@ @CORNER@ @KITSPICE@ (kit cell spice, included from $PDK_ROOT) @DUT@
*   @VDD@ @VDDIO@ @TEMP@ @CLOAD@
* A is driven by the cell that drives it in the channel, never by an ideal edge: the FSM's
* output cell sky130_fd_sc_hd__and3_1 (tot_out = tot_in & pass & en, rtl/tot_fsm.v; yosys puts
* tot_in on its pin A).  The ideal pulses drive that pin, B and C (pass, en) are tied high.
* Delays are measured from A (the and3_1 output X, 50 % of VDD) to Y (50 % of VDDIO).
* The and3_1 has its own 1.8 V source (VDDF, same value as VDD) so that idd_* / idle_* stay
* the level shifter's own currents.
.lib @PDKLIB@ @CORNER@
.include @KITSPICE@
.include @DUT@
.param pvdd=@VDD@ pvddio=@VDDIO@
.temp @TEMP@
.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

Vvss VSS 0 0
Vvdd VDD 0 {pvdd}
Vvddio VDDIO 0 {pvddio}
Vvddf VDDF 0 {pvdd}
* the and3_1 input: low, 10 ns high pulse (5-15 ns, edges 100 ps), low, 100 ns high pulse (40-140 ns), low to 200 ns
VA AIN 0 DC 0 PWL(0 0 5n 0 5.1n {pvdd} 15.1n {pvdd} 15.2n 0 40n 0 40.1n {pvdd} 140.1n {pvdd} 140.2n 0 200n 0)
* the driving cell of the channel (the FSM's tot_out): A B C VGND VNB VPB VPWR X
Xdrv AIN VDDF VDDF VSS VSS VDDF VDDF A sky130_fd_sc_hd__and3_1
Xdut A Y VDD VDDIO VSS ls_1v8_3v3
Cload Y 0 @CLOAD@

.control
set wr_singlescale
tran 5p 200n 0 20p
let vh = @VDD@/2
let vhio = @VDDIO@/2
* defaults: a failed meas leaves the value at -1e30 and is printed as nan
let t_ar1 = -1e30
let t_af1 = -1e30
let t_ar2 = -1e30
let t_af2 = -1e30
let t_yr1 = -1e30
let t_yf1 = -1e30
let t_yr2 = -1e30
let t_yf2 = -1e30
let idd_lo = -1e30
let iddio_lo = -1e30
let idd_hi = -1e30
let iddio_hi = -1e30
meas tran t_ar1 when v(a)=vh rise=1
meas tran t_af1 when v(a)=vh fall=1
meas tran t_ar2 when v(a)=vh rise=2
meas tran t_af2 when v(a)=vh fall=2
* output edges searched after the matching input edge; an edge that falls in the
* next pulse's window counts as missing (nan)
meas tran t_yr1 when v(y)=vhio rise=1 td=5n
meas tran t_yf1 when v(y)=vhio fall=1 td=15n
meas tran t_yr2 when v(y)=vhio rise=1 td=40n
meas tran t_yf2 when v(y)=vhio fall=1 td=140n
if t_yr1 gt 40n
  let t_yr1 = -1e30
end
if t_yf1 gt 40n
  let t_yf1 = -1e30
end
if t_yr2 gt 140n
  let t_yr2 = -1e30
end
* static currents (positive = drawn from the supply): A high 100-140 ns, A low 180-200 ns
meas tran idd_hi avg i(vvdd) from=100n to=140n
meas tran iddio_hi avg i(vvddio) from=100n to=140n
meas tran idd_lo avg i(vvdd) from=180n to=200n
meas tran iddio_lo avg i(vvddio) from=180n to=200n
let ok_r = (t_ar1 gt -1e29) and (t_yr1 gt -1e29)
let ok_f = (t_af1 gt -1e29) and (t_yf1 gt -1e29)
let ok_d10 = ok_r and ok_f
let ok_d100 = (t_ar2 gt -1e29) and (t_yr2 gt -1e29) and (t_af2 gt -1e29) and (t_yf2 gt -1e29)
let tpd_rise = t_yr1 - t_ar1
let tpd_fall = t_yf1 - t_af1
let tpd = tpd_rise
if tpd_fall gt tpd_rise
  let tpd = tpd_fall
end
let dcd10 = (t_yf1 - t_yr1) - (t_af1 - t_ar1)
let dcd100 = (t_yf2 - t_yr2) - (t_af2 - t_ar2)
if ok_r
  echo "TEDAC tpd_rise $&tpd_rise"
else
  echo "TEDAC tpd_rise nan"
end
if ok_f
  echo "TEDAC tpd_fall $&tpd_fall"
else
  echo "TEDAC tpd_fall nan"
end
if ok_d10
  echo "TEDAC tpd $&tpd"
  echo "TEDAC dcd10 $&dcd10"
else
  echo "TEDAC tpd nan"
  echo "TEDAC dcd10 nan"
end
if ok_d100
  echo "TEDAC dcd100 $&dcd100"
else
  echo "TEDAC dcd100 nan"
end
if idd_lo gt -1e29
  let x = -idd_lo
  echo "TEDAC idd_lo $&x"
else
  echo "TEDAC idd_lo nan"
end
if iddio_lo gt -1e29
  let x = -iddio_lo
  echo "TEDAC iddio_lo $&x"
else
  echo "TEDAC iddio_lo nan"
end
if idd_hi gt -1e29
  let x = -idd_hi
  echo "TEDAC idd_hi $&x"
else
  echo "TEDAC idd_hi nan"
end
if iddio_hi gt -1e29
  let x = -iddio_hi
  echo "TEDAC iddio_hi $&x"
else
  echo "TEDAC iddio_hi nan"
end
* total idle current from both supplies, input held low / held high
if (idd_lo gt -1e29) and (iddio_lo gt -1e29)
  let x = -(idd_lo + iddio_lo)
  echo "TEDAC idle_lo $&x"
else
  echo "TEDAC idle_lo nan"
end
if (idd_hi gt -1e29) and (iddio_hi gt -1e29)
  let x = -(idd_hi + iddio_hi)
  echo "TEDAC idle_hi $&x"
else
  echo "TEDAC idle_hi nan"
end
.endc
.end
