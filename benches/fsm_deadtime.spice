* TEDAC bench: tot_fsm (synthesized, sky130_fd_sc_hd from the kit) + deadtime (our leaf)
* at transistor level: the whole asynchronous blocker with its real dead window.
* Placeholders: @PDKLIB@ @CORNER@ @KITSPICE@ (kit cell spice, included from $PDK_ROOT)
*   @FSM@ (gate netlist of tot_fsm, rtl/net2spice.py) @DEADTIME@ (deadtime schematic or
*   extracted netlist) @VDD@ @TEMP@
* Comparator-like ToT trains (0.4 ns edges): four tracks 500 ns apart, each a main pulse
* followed by secondaries up to 175 ns after its falling edge (and a 3.5 ns glitch); the
* fourth track is a lone pulse (edges only; its window runs past the end).  Each track must give exactly one output pulse: the main
* pulse, its edges delayed by the AND gate only.
* The transient starts from all nodes at 0 V (uic), VDD ramping up: a chip at power-on.
* Prints TEDAC <name> <value> lines; TEDAC fsm_deadtime PASS|FAIL.
.lib @PDKLIB@ @CORNER@
.include @KITSPICE@
.include @FSM@
.include @DEADTIME@
.param vdd=@VDD@
.temp @TEMP@
.options method=gear reltol=1e-4

Vdd vpwr 0 PWL(0 0 20n {vdd})
Ven en 0 PWL(0 0 30n 0 30.5n {vdd})
Vtot tot_in 0 PWL(0 0
+ 50n 0 50.4n {vdd} 80n {vdd} 80.4n 0
+ 92n 0 92.4n {vdd} 100n {vdd} 100.4n 0
+ 130n 0 130.4n {vdd} 145n {vdd} 145.4n 0
+ 200n 0 200.4n {vdd} 206n {vdd} 206.4n 0
+ 250n 0 250.4n {vdd} 253n {vdd} 253.4n 0
+ 256n 0 256.4n {vdd} 259.5n {vdd} 259.9n 0
+ 550n 0 550.4n {vdd} 562n {vdd} 562.4n 0
+ 565n 0 565.4n {vdd} 570n {vdd} 570.4n 0
+ 620n 0 620.4n {vdd} 640n {vdd} 640.4n 0
+ 735n 0 735.4n {vdd} 741n {vdd} 741.4n 0
+ 1050n 0 1050.4n {vdd} 1095n {vdd} 1095.4n 0
+ 1110n 0 1110.4n {vdd} 1130n {vdd} 1130.4n 0
+ 1200n 0 1200.4n {vdd} 1204n {vdd} 1204.4n 0
+ 1265n 0 1265.4n {vdd} 1270n {vdd} 1270.4n 0
+ 1550n 0 1550.4n {vdd} 1570n {vdd} 1570.4n 0)

Xfsm tot_in en dead_done tot_out blocked vpwr 0 tot_fsm
Xdt blocked dead_done vpwr 0 deadtime
Cload tot_out 0 10f

.control
set noaskquit
tran 0.05n 1650n 0 0.1n uic
let vth = @VDD@/2
let out = v(tot_out)
let n = length(time)
let i = 1
let n1 = 0
let n2 = 0
let n3 = 0
let n4 = 0
while i < n
  if out[i] > vth
    if out[i-1] <= vth
      if time[i] < 540n
        let n1 = n1 + 1
      else
        if time[i] < 1040n
          let n2 = n2 + 1
        else
          if time[i] < 1540n
            let n3 = n3 + 1
          else
            let n4 = n4 + 1
          end
        end
      end
    end
  end
  let i = i + 1
end
echo "TEDAC pulses_track1 $&n1"
echo "TEDAC pulses_track2 $&n2"
echo "TEDAC pulses_track3 $&n3"
echo "TEDAC pulses_track4 $&n4"
let worst_edge = 0
let worst_werr = 0
let wmin = 1e9
let wmax = 0
let ddmin = 1e9
* per track: edges of the main pulse, the window (tot_out fall -> dead_done rise), dead_done width
let k = 0
foreach t0 50 550 1050 1550
  let ti = $t0*1e-9 - 1e-9
  let a_ir = -1e30
  let a_if = -1e30
  let a_or = 1e30
  let a_of = 1e30
  let a_dr = 1e30
  let a_df = -1e30
  meas tran a_ir when v(tot_in)=vth rise=1 td=$&ti
  meas tran a_if when v(tot_in)=vth fall=1 td=$&ti
  meas tran a_or when v(tot_out)=vth rise=1 td=$&ti
  meas tran a_of when v(tot_out)=vth fall=1 td=$&ti
  let dl = (a_or - a_ir)*1e9
  let dt = (a_of - a_if)*1e9
  let we = dt - dl
  echo "TEDAC lead_delay_t$t0 $&dl"
  echo "TEDAC trail_delay_t$t0 $&dt"
  if abs(dl) > worst_edge
    let worst_edge = abs(dl)
  end
  if abs(dt) > worst_edge
    let worst_edge = abs(dt)
  end
  if abs(we) > worst_werr
    let worst_werr = abs(we)
  end
  if $t0 < 1500
    meas tran a_dr when v(dead_done)=vth rise=1 td=$&ti
    meas tran a_df when v(dead_done)=vth fall=1 td=$&ti
    let win = (a_dr - a_of)*1e9
    let ddw = (a_df - a_dr)*1e9
    echo "TEDAC window_t$t0 $&win"
    echo "TEDAC dd_width_t$t0 $&ddw"
    if win < wmin
      let wmin = win
    end
    if win > wmax
      let wmax = win
    end
    if ddw < ddmin
      let ddmin = ddw
    end
  end
end
meas tran vmax_sec1 max v(tot_out) from=85n to=540n
meas tran vmax_sec2 max v(tot_out) from=564n to=1040n
meas tran vmax_sec3 max v(tot_out) from=1100n to=1540n
echo "TEDAC edge_delay_max $&worst_edge"
echo "TEDAC width_err_max $&worst_werr"
echo "TEDAC window_min $&wmin"
echo "TEDAC window_max $&wmax"
echo "TEDAC dd_width_min $&ddmin"
echo "TEDAC vmax_secondaries1 $&vmax_sec1"
echo "TEDAC vmax_secondaries2 $&vmax_sec2"
echo "TEDAC vmax_secondaries3 $&vmax_sec3"
let ok = (n1 eq 1) & (n2 eq 1) & (n3 eq 1) & (n4 eq 1)
let ok = ok & (vmax_sec1 lt 0.3) & (vmax_sec2 lt 0.3) & (vmax_sec3 lt 0.3)
let ok = ok & (worst_edge le 0.5) & (wmin gt 180) & (wmax lt 400) & (ddmin ge 1)
if ok
  echo "TEDAC fsm_deadtime PASS"
else
  echo "TEDAC fsm_deadtime FAIL"
end
quit
.endc
.end
