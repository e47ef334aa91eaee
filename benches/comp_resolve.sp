comp_resolve: both comparators on their integrators, 5 to 6 mV of each sign from the far end of the range
.include bench_common.inc
.include ../cells/mash_core.spice

* CLOCK
VCLK clk_board 0 pulse(0 {vdd} {tstart} 0.5n 0.5n {tper/2 - 0.5n} {tper})
RCLK clk_board CLK 50

* SEQUENCE
* The modulator runs closed loop, with comp1 and comp2 making every decision. The input is
* steered clock by clock so that y1, held in P1 of the next clock, reaches a target, or so
* that y2, held in P2 of the next clock, does. y1 comes within 5.0 to 6.0 mV of zero from
* -0.3 V and +0.3 V, and y2 from -0.18 V and +0.18 V, the most that one stage-2 step from
* near zero reaches with both decisions kept 35 mV from zero. Each of these four steps runs
* twice. The first run measures how far its held value lands from 5.5 mV, and the second
* aims that much the other way and is the one judged. Away from those steps y1 and y2 stay at
* least 35 mV from zero, so every other decision is certain.
*
* | Step | Held from          | Held at          | Clocks, first run | Clocks, judged run |
* | A    | y1 = -0.3 V        | y1 = +5.5 mV     | 14, 15            | 27, 28             |
* | B    | y1 = +0.3 V        | y1 = -5.5 mV     | 17, 18            | 31, 32             |
* | C    | y2 = -0.18 V       | y2 = +5.5 mV     | 21, 22            | 35, 36             |
* | D    | y2 = +0.18 V       | y2 = -5.5 mV     | 24, 25            | 38, 39             |
*
* Clocks 1 to 12 keep y1 within +/-0.18 V and y2 within +/-0.15 V while the bias and both
* CMFB loops settle.
*
* target[n] is y1[n + 1] where kind[n] = 0. Elsewhere target[n] is y2[n + 1], and kind[n] is
* the sign of the y1[n + 1] that should carry it there; where that sign cannot, the other is
* taken. Steering y2 in every clock where y1 needs no precision takes out the integrators'
* state at power-up. pwl() extrapolates, so each table spans every clock, and both change 5 ns
* before each clock starts, while Cs1's input switches are open.
.param nclocks = 40
BCLOCK clock 0 V = max(1, floor((time - {tstart} + 5n)/{tper}) + 1)
BTARGET target 0 V = pwl(v(clock), 1,0.0406, 2,-0.0719, 3,0.0906, 4,-0.0844, 5,0.1156, 6,-0.0875,
+ 7,0.1094, 8,-0.0812, 9,0.075, 10,-0.1, 11,0.0781, 12,-0.1438, 13,-0.3, 14,0.0055, 15,0.1409,
+ 16,0.3, 17,-0.0055, 18,-0.13, 19,0.0419, 20,-0.18, 21,0.0055, 22,-0.0383, 23,0.18, 24,-0.0055,
+ 25,0.0507, 26,-0.3, 27,0.0055, 28,-0.0521, 29,0.155, 30,0.3, 31,-0.0055, 32,-0.1109, 33,0.045,
+ 34,-0.18, 35,0.0055, 36,-0.0383, 37,0.18, 38,-0.0055, 39,0.1, 40,0.1)
BKIND kind 0 V = pwl(v(clock), 1,1, 2,-1, 3,-1, 4,1, 5,-1, 6,1, 7,-1, 8,1, 9,-1, 10,1, 11,-1, 12,1,
+ 13,0, 14,0, 15,-1, 16,0, 17,0, 18,1, 19,-1, 20,1, 21,-1, 22,-1, 23,-1, 24,1, 25,1, 26,0, 27,0,
+ 28,-1, 29,-1, 30,0, 31,0, 32,1, 33,-1, 34,1, 35,-1, 36,-1, 37,-1, 38,1, 39,1, 40,1)

* CORRECTIONS
* Each first run's miss is held from 18 to 22 ns into the phase that holds its landing, and
* the second run of the same step adds it to its target.
.param tland_a = 'tstart + 14*tper'
.param tland_b = 'tstart + 17*tper'
.param tland_c = 'tstart + 21*tper + tper/2'
.param tland_d = 'tstart + 24*tper + tper/2'
BMISSA missa 0 V = 0.0055 - v(y1)
BMISSB missb 0 V = -0.0055 - v(y1)
BMISSC missc 0 V = 0.0055 - v(y2)
BMISSD missd 0 V = -0.0055 - v(y2)
VHOLDA holda 0 pwl(0 0 {tland_a + 18n} 0 {tland_a + 18.1n} 1 {tland_a + 22n} 1 {tland_a + 22.1n} 0)
VHOLDB holdb 0 pwl(0 0 {tland_b + 18n} 0 {tland_b + 18.1n} 1 {tland_b + 22n} 1 {tland_b + 22.1n} 0)
VHOLDC holdc 0 pwl(0 0 {tland_c + 18n} 0 {tland_c + 18.1n} 1 {tland_c + 22n} 1 {tland_c + 22.1n} 0)
VHOLDD holdd 0 pwl(0 0 {tland_d + 18n} 0 {tland_d + 18.1n} 1 {tland_d + 22n} 1 {tland_d + 22.1n} 0)
SHA missa corra holda 0 hold_switch
SHB missb corrb holdb 0 hold_switch
SHC missc corrc holdc 0 hold_switch
SHD missd corrd holdd 0 hold_switch
CHA corra 0 1p
CHB corrb 0 1p
CHC corrc 0 1p
CHD corrd 0 1p
.model hold_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15
* A node voltage carries the solver's rounding, so the clock is matched within half a count.
BCORR corr 0 V = (abs(v(clock) - 27) < 0.5)*v(corra) + (abs(v(clock) - 31) < 0.5)*v(corrb)
+ + (abs(v(clock) - 35) < 0.5)*v(corrc) + (abs(v(clock) - 38) < 0.5)*v(corrd)

* INPUT
* u = v1 + (y1 target - y1)/(a1 Vref), clipped to full scale. A y2 target becomes a y1 target
* through y2[n + 1] = y2[n] + (Cs2 y1[n + 1] - Cd2 v1[n + 1] Vref - Cf2 v2[n] Vref)/Ci2, with
* y2[n] as OTA2 settles it in the same P1 and v2[n] its sign. Signs and the choice between the
* two y1 targets are taken through tanh, since hard switches in these sources chatter near
* zero and stall the time step. The input rests at VCM until the clock starts.
.param vref = 'vrefp - vrefn'
BY1 y1 0 V = v(XCORE.Y1P) - v(XCORE.Y1N)
BY2 y2 0 V = v(XCORE.Y2P) - v(XCORE.Y2N)
BSIGN2 sign2 0 V = tanh(v(y2)/1m)
BFIRST first 0 V = (v(target) + v(corr) - v(y2) + 0.25*{vref}*(v(kind) + v(sign2)))/0.625
BOTHER other 0 V = (v(target) + v(corr) - v(y2) + 0.25*{vref}*(v(sign2) - v(kind)))/0.625
BPICK pick 0 V = 0.5 + 0.5*tanh(v(kind)*v(first)/2m)
BAIM aim 0 V = abs(v(kind)) < 0.5 ? v(target) + v(corr) : v(pick)*v(first) + (1 - v(pick))*v(other)
BU u 0 V = time < {tstart - 5n} ? 0 :
+ max(-1, min(1, tanh((v(V1) - {vdd/2})/50m) + (v(aim) - v(y1))/(0.4*{vref})))
BINP inp_board 0 V = {vcm} + 0.5*{vref}*v(u)
BINN inn_board 0 V = {vcm} - 0.5*{vref}*v(u)
RINP inp_board INP 1k
RINN inn_board INN 1k

* MODULATOR
XCORE INP INN VREFP VREFN VCM IBIAS CLK V1 V2 VDD VSS mash_core
XL1 V1 VDD logic_load
XL2 V2 VDD logic_load

* combiner input
.subckt logic_load IN VDD
XP o IN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN o IN 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends logic_load

* SOLVER
* At reltol 1e-3 the held values moved by 0.03 mV at most and the resolve times by 0.04 ns
* against the project's 1e-4, at tt and ss_cold, in 39% and 33% of the CPU time.
.option reltol=1e-3

.csparam tfirst = {tstart}
.csparam tperiod = {tper}
.csparam ncycles = {nclocks}
.control
set num_threads=1
save v(y1) v(y2) v(XCORE.P1D) v(XCORE.P2D) v(V1) v(XCORE.V1B) v(V2) v(XCORE.V2B) v(corr)
let tstop = tfirst + ncycles*tperiod
tran 0.1n $&tstop 0 0.5n
let half = 0.5*maximum(v(V1))
let p1d = v(XCORE.P1D)
let p2d = v(XCORE.P2D)
let q1 = v(V1)
let qb1 = v(XCORE.V1B)
let q2 = v(V2)
let qb2 = v(XCORE.V2B)

* JUDGED DECISIONS
* Each second run's held value is read 20 ns into its phase, as top_seq reads it, and the
* value at the decision edge where its comparator clock crosses half the supply. The time to
* resolve runs from that edge to the later of the two SR latch outputs at half the supply.
let land = vector(4)
let land[0] = tfirst + 27*tperiod
let land[1] = tfirst + 31*tperiod
let land[2] = tfirst + 35*tperiod + tperiod/2
let land[3] = tfirst + 38*tperiod + tperiod/2
let sense = vector(4)
let sense[0] = 1
let sense[1] = -1
let sense[2] = 1
let sense[3] = -1
let resolve = vector(4)
let held = vector(4)
let edge = vector(4)
let k = 0
while k < 4
  let tfrom = land[k]
  let tto = tfrom + tperiod/2
  let tread = tfrom + 20n
  let tclk = -1
  if k < 2
    meas tran tclk when p1d=$&half rise=1 from=$&tfrom to=$&tto
    meas tran yheld find v(y1) at=$&tread
    meas tran yedge find v(y1) at=$&tclk
  else
    meas tran tclk when p2d=$&half rise=1 from=$&tfrom to=$&tto
    meas tran yheld find v(y2) at=$&tread
    meas tran yedge find v(y2) at=$&tclk
  end
  if tclk < tfrom
    echo "resolve_ns = failed: no comparator clock edge in step $&k"
    quit 1
  end
  let held[k] = yheld*1e3
  let edge[k] = yedge*1e3
  let inside = sense[k]*held[k]
  if inside < 5 or inside > 6
    let held_mv = held[k]
    echo "resolve_ns = failed: step $&k holds $&held_mv mV, outside 5.0 to 6.0 mV of its sign"
    quit 1
  end

  * The latch held the other sign from the step before, so a missed edge is a missed decision.
  let tlimit = tclk + 30n
  let tq = -1
  let tqb = -1
  if sense[k] > 0
    if k < 2
      meas tran tq when q1=$&half rise=1 from=$&tclk to=$&tlimit
      meas tran tqb when qb1=$&half fall=1 from=$&tclk to=$&tlimit
    else
      meas tran tq when q2=$&half rise=1 from=$&tclk to=$&tlimit
      meas tran tqb when qb2=$&half fall=1 from=$&tclk to=$&tlimit
    end
  else
    if k < 2
      meas tran tq when q1=$&half fall=1 from=$&tclk to=$&tlimit
      meas tran tqb when qb1=$&half rise=1 from=$&tclk to=$&tlimit
    else
      meas tran tq when q2=$&half fall=1 from=$&tclk to=$&tlimit
      meas tran tqb when qb2=$&half rise=1 from=$&tclk to=$&tlimit
    end
  end
  if tq < tclk or tqb < tclk
    echo "resolve_ns = failed: no decision of the right sign in step $&k"
    quit 1
  end
  let resolve[k] = (max(tq, tqb) - tclk)*1e9
  let k = k + 1
end
let resolve_ns = maximum(resolve)

echo "resolve_ns = $&resolve_ns"
let resolve_a = resolve[0]
let held_a = held[0]
let edge_a = edge[0]
let resolve_b = resolve[1]
let held_b = held[1]
let edge_b = edge[1]
let resolve_c = resolve[2]
let held_c = held[2]
let edge_c = edge[2]
let resolve_d = resolve[3]
let held_d = held[3]
let edge_d = edge[3]
echo "resolve_a_ns = $&resolve_a"
echo "held_a_mv = $&held_a"
echo "edge_a_mv = $&edge_a"
echo "resolve_b_ns = $&resolve_b"
echo "held_b_mv = $&held_b"
echo "edge_b_mv = $&edge_b"
echo "resolve_c_ns = $&resolve_c"
echo "held_c_mv = $&held_c"
echo "edge_c_mv = $&edge_c"
echo "resolve_d_ns = $&resolve_d"
echo "held_d_mv = $&held_d"
echo "edge_d_mv = $&edge_d"

* TIME POINTS, ITERATIONS AND CPU
rusage all
.endc
.end
