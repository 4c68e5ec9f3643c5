* TEDAC bench: comparator leaf (continuous-time comparator of the channel)
* Placeholders: @PDKLIB@ @CORNER@ @DUT@ @VDD@ @TEMP@ @CM@ @CMT@ @VTH@ @IB@
* INP, INN sit at the shaper output common mode VDD-CM (1.29 V at tt), THP, THN at the thrdac one VDD-CMT (1.21 V); THP - THN = VTH (thrdac), INP - INN = vd.
* 0-4 us: vd ramps VTH-10 mV -> VTH+10 mV and back (10 mV/us): the up and down trip points give the
*   offset (mean trip - VTH) and the hysteresis (up - down).
* 5 us: vd steps VTH-50 mV -> VTH+10 mV (20 mV overdrive): tpd_rise; 5.3 us: to VTH+50 mV; 5.5 us:
*   down to VTH-20 mV: tpd_fall.  CM and CMT are given as offsets below VDD (both blocks hang
*   their outputs from VDD through resistors), so they follow the supply.
* OUT drives 20 fF (the thrdac HYS input and the ToT route).
.lib @PDKLIB@ @CORNER@
.include @DUT@
.param pvdd=@VDD@ cm={@VDD@-@CM@} cmt={@VDD@-@CMT@} vth=@VTH@
.temp @TEMP@
.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

Vvss VSS 0 0
Vvdd VDD 0 {pvdd}
Iib VDD IB @IB@
Vthp THP 0 {cmt + vth/2}
Vthn THN 0 {cmt - vth/2}
Vvd vd 0 PWL(0 {vth-0.01} 2u {vth+0.01} 4u {vth-0.01} 4.9u {vth-0.05} 5u {vth-0.05} 5.0001u {vth+0.02}
+ 5.3u {vth+0.02} 5.3001u {vth+0.05} 5.5u {vth+0.05} 5.5001u {vth-0.02} 6u {vth-0.02})
Einp INP 0 vol='cm + v(vd)/2'
Einn INN 0 vol='cm - v(vd)/2'
Xdut INP INN THP THN OUT IB VDD VSS comparator
Cload OUT 0 20f

.control
set noaskquit
tran 1n 6u 0 2n
let vh = @VDD@/2
let t_u = -1e30
let t_d = -1e30
let t_r = -1e30
let t_f = -1e30
meas tran t_u when v(out)=vh rise=1 from=0 to=2.5u
meas tran t_d when v(out)=vh fall=1 from=2.5u to=4.5u
meas tran t_r when v(out)=vh rise=1 from=5u to=5.3u
meas tran t_f when v(out)=vh fall=1 from=5.5u to=6u
meas tran idd avg i(vvdd) from=5.1u to=5.29u
let vu = (@VTH@ - 0.01) + t_u * 0.02 / 2u
let vdn = (@VTH@ + 0.01) - (t_d - 2u) * 0.02 / 2u
let offset = ((vu + vdn) / 2 - @VTH@)
let hyst = vu - vdn
let tpd_r = t_r - 5.0001u
let tpd_f = t_f - 5.5001u
let pw = -idd * @VDD@
echo "TEDAC offset $&offset"
echo "TEDAC hyst $&hyst"
echo "TEDAC tpd_rise $&tpd_r"
echo "TEDAC tpd_fall $&tpd_f"
echo "TEDAC power $&pw"
quit
.endc
.end
