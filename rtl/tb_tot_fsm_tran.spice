* tb_tot_fsm_tran.spice -- TEDAC transistor-level check of the synthesized
* tot_fsm (sky130_fd_sc_hd cells, kit transistor models).
* Placeholders: @PDKLIB@ combined/sky130.lib.spice, @CORNER@ tt|ss|ff|sf|fs,
* @DUT@ gate netlist from rtl/net2spice.py, @KITSPICE@ kit cell spice,
* @VDD@ supply (default 1.8).
* Track 1: first pulse 50-75 ns, secondaries at 110, 150, 200 ns, a 1 ns glitch
* at 230 ns and a pulse straddling the window end (240-290 ns) -- all must be
* suppressed.  Track 2 at 300 ns (passes), secondary at 360 ns (blocked).
* Track 3 at 540 ns after the second window (passes).
* Prints TEDAC <name> <value> lines and TEDAC tot_fsm_tran PASS|FAIL.
.lib @PDKLIB@ @CORNER@
.include @KITSPICE@
.include @DUT@
.param vdd=@VDD@ tr=0.5n

Vdd vpwr 0 {vdd}
Ven en 0 PWL(0 0 10n 0 10.5n {vdd})
Vtot tot_in 0 PWL(0 0
+ 50n 0 50.5n {vdd} 75n {vdd} 75.5n 0
+ 110n 0 110.5n {vdd} 120n {vdd} 120.5n 0
+ 150n 0 150.5n {vdd} 165n {vdd} 165.5n 0
+ 200n 0 200.5n {vdd} 208n {vdd} 208.5n 0
+ 230n 0 230.3n {vdd} 231n {vdd} 231.3n 0
+ 240n 0 240.5n {vdd} 290n {vdd} 290.5n 0
+ 300n 0 300.5n {vdd} 330n {vdd} 330.5n 0
+ 360n 0 360.5n {vdd} 372n {vdd} 372.5n 0
+ 540n 0 540.5n {vdd} 560n {vdd} 560.5n 0)

Xdut tot_in en dead_done tot_out blocked vpwr 0 tot_fsm
Cload tot_out 0 10f

* analog dead-time one-shot model (stands for the channel's RC one-shot):
* blocked charges rc through R*C=300 ns -> dead_done after ~190 ns at tt; a
* switch discharges rc once blocked has dropped (through a ~2 ns RC, so
* dead_done is held high > 1 ns: the tot_fsm interface requires a dead_done
* pulse >= 1 ns, the RESET_B minimum pulse width of the block flop; a
* sub-ns pulse only half-resets the flop -- seen in this bench without the
* delay); a kit buffer squares dead_done up.
Rdd blocked rc 100k
Cdd rc 0 3.0p
Rdc blocked bd 20k
Cdc bd 0 100f
Sdis rc 0 0 bd swdis
.model swdis SW vt={-vdd/2} vh=0.1 ron=50 roff=1e12
Xbuf rc 0 0 vpwr vpwr dead_done sky130_fd_sc_hd__buf_2

.tran 0.1n 600n
.control
set noaskquit
run
let vth = @VDD@/2
* count rising edges of tot_out per track window and the worst runt
let out = v(tot_out)
let n = length(time)
let i = 1
let n1 = 0
let n2 = 0
let n3 = 0
while i < n
  if out[i] > vth
    if out[i-1] <= vth
      if time[i] < 280n
        let n1 = n1 + 1
      else
        if time[i] < 530n
          let n2 = n2 + 1
        else
          let n3 = n3 + 1
        end
      end
    end
  end
  let i = i + 1
end
meas tran tin_r1  when v(tot_in)=vth rise=1
meas tran tin_f1  when v(tot_in)=vth fall=1
meas tran tout_r1 when v(tot_out)=vth rise=1
meas tran tout_f1 when v(tot_out)=vth fall=1
meas tran vmax_sec1 max v(tot_out) from=90n to=295n
meas tran tdead_end when v(blocked)=vth fall=1
meas tran vmax_sec2 max v(tot_out) from=345n to=530n
meas tran tdead when v(dead_done)=vth rise=1
meas tran dd_w trig v(dead_done) val=vth rise=1 targ v(dead_done) val=vth fall=1
let d_lead = (tout_r1 - tin_r1)*1e9
let d_trail = (tout_f1 - tin_f1)*1e9
let w_err = d_trail - d_lead
let t_window = (tdead - tin_f1)*1e9
echo "TEDAC pulses_track1 $&n1"
echo "TEDAC pulses_track2 $&n2"
echo "TEDAC pulses_track3 $&n3"
echo "TEDAC lead_delay_ns $&d_lead"
echo "TEDAC trail_delay_ns $&d_trail"
echo "TEDAC width_err_ns $&w_err"
echo "TEDAC vmax_secondaries1_v $&vmax_sec1"
echo "TEDAC vmax_secondaries2_v $&vmax_sec2"
echo "TEDAC dead_window_ns $&t_window"
let t_block_clr = tdead_end*1e9
echo "TEDAC block_clear_ns $&t_block_clr"
let dd_w_ns = dd_w*1e9
echo "TEDAC dead_done_width_ns $&dd_w_ns"
let ok = (n1 eq 1) & (n2 eq 1) & (n3 eq 1) & (vmax_sec1 lt 0.3) & (vmax_sec2 lt 0.3)
let ok = ok & (abs(w_err) lt 0.5) & (d_lead lt 2) & (d_trail lt 2)
if ok
  echo "TEDAC tot_fsm_tran PASS"
else
  echo "TEDAC tot_fsm_tran FAIL"
end
quit
.endc
.end
