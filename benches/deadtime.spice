* TEDAC bench: deadtime (dead-window one-shot of tot_fsm)
* Placeholders: @PDKLIB@ @CORNER@ @DUT@ @VDD@ @TEMP@
* 0-50 ns   VDD ramps up with START low (power-on: DONE must be low once VDD is up;
*           during this fast ramp it follows up to ~0.16 VDD through the output PMOS's
*           well capacitance, while tot_fsm is held reset by en anyway)
* 60-95 ns  idle current (START low, before any window)
* 100 ns    the FSM model sets START (as tot_fsm's block flop does at the ToT falling edge);
*           DONE clears it (as dead_done clears the flop) -> window 1 and the DONE pulse
* 560-595 ns idle current again (after a window of up to 400 ns: the one-shot must be at rest)
* 600 ns    the next track sets START again, 500 ns after the first -> window 2 (must equal
*           window 1: full recovery)
* The transient starts from all nodes at 0 V (uic: a discharged chip at power-on); without
* it ngspice's operating point at VDD = 0 can converge to a non-physical state (rc at
* 165 V seen at tt/1.98 V/-40 C).
* The FSM model is the bench's only ideal part: a 10 fF latch node q, set by a 1 ns
* pulse, cleared while DONE > VDD/2, copied to START.  It has no delay, so the DONE width
* measured here excludes the block flop's reset-to-Q delay (conservative).
.lib @PDKLIB@ @CORNER@
.include @DUT@
.param pvdd=@VDD@
.temp @TEMP@
.options method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7

Vvss VSS 0 0
Vvdd VDD 0 PWL(0 0 50n {pvdd})
Vhi hi 0 {pvdd}
Vset set 0 PWL(0 0 100n 0 100.1n 1 101n 1 101.1n 0 600n 0 600.1n 1 601n 1 601.1n 0)
Sset hi q set 0 swset
Sclr q 0 DONE 0 swclr
.model swset SW vt=0.5 vh=0.1 ron=100 roff=1e12
.model swclr SW vt={pvdd/2} vh=0.01 ron=100 roff=1e12
Cq q 0 10f
Rq q 0 1G
Estart START 0 q 0 1
Xdut START DONE VDD VSS deadtime
Cload DONE 0 5f

.control
set noaskquit
tran 0.05n 1020n 0 0.1n uic
let vh = @VDD@/2
let t_s1 = -1e30
let t_d1 = -1e30
let t_s2 = -1e30
let t_d2 = -1e30
let t_e1 = -1e30
let t_e2 = -1e30
meas tran t_s1 when v(start)=vh rise=1
meas tran t_d1 when v(done)=vh rise=1
meas tran t_e1 when v(done)=vh fall=1
meas tran t_s2 when v(start)=vh rise=2
meas tran t_d2 when v(done)=vh rise=2
meas tran t_e2 when v(done)=vh fall=2
meas tran v_pup max v(done) from=55n to=99n
meas tran v_ramp max v(done) from=0 to=55n
meas tran i_idle1 avg i(vvdd) from=60n to=95n
meas tran i_idle2 avg i(vvdd) from=560n to=595n
meas tran q_win integ i(vvdd) from=100n to=560n
let w1 = (t_d1 - t_s1)*1e9
let w2 = (t_d2 - t_s2)*1e9
let p1 = (t_e1 - t_d1)*1e9
let p2 = (t_e2 - t_d2)*1e9
let window = w1
if w2 < w1
  let window = w2
end
let window_max = w1
if w2 > w1
  let window_max = w2
end
let dd_width = p1
if p2 < p1
  let dd_width = p2
end
let repeat = abs(w2 - w1)
let idle = -i_idle1
if -i_idle2 > idle
  let idle = -i_idle2
end
let qw = -q_win
echo "TEDAC window_min $&window"
echo "TEDAC window_max $&window_max"
echo "TEDAC window_repeat $&repeat"
echo "TEDAC dd_width $&dd_width"
echo "TEDAC idle $&idle"
echo "TEDAC powerup_done $&v_pup"
echo "TEDAC ramp_done $&v_ramp"
echo "TEDAC charge_per_window $&qw"
quit
.endc
.end
