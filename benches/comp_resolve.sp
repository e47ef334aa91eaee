comp_resolve: comparator decision time for a 5 mV input after a decision of the other sign

.include ../cells/scswitch.spice

.csparam vsupply={vdd}

* SUPPLIES
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}                                     ; comparator's own supply, for its current
VCM vcm 0 {vcm}
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}

* CLOCK THROUGH THE CLOCK GENERATOR
* Three clocks at 16 MHz for the decisions, then six at 50 MHz for the trip-point search.
VCLK clkslow 0 PULSE(0 {vdd} 10n 0.5n 0.5n 30.75n 62.5n 3)
VCLKF clksrc clkslow PULSE(0 {vdd} 200n 0.3n 0.3n 9.7n 20n 6)
RCLK clksrc clk 50
XCLK clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen
X1 p1 vcm nswitch_load
X2 p1d vcm nswitch_load
X3 p2 vcm nswitch_load
X4 p2d vcm nswitch_load
X5 p1b vcm vdd pswitch_load
X6 p1db vcm vdd pswitch_load
X7 p2b vcm vdd pswitch_load
X8 p2db vcm vdd pswitch_load

* INPUT
* The sign flips in the middle of every reset phase, so each decision follows one of the other sign.
* The 5 kOhm per side stands for the first integrator's closed-loop output resistance, about
* 1/(beta gm) = 3 kOhm, rounded up. Only wire load sits on the node, so kickback is not damped.
VINP srcp0 0 PWL(0 {vcm-2.5m} 57n {vcm-2.5m} 58n {vcm+2.5m} 119.5n {vcm+2.5m} 120.5n {vcm-2.5m}
+ 170n {vcm-2.5m} 171n {vcm})
VINN srcn0 0 PWL(0 {vcm+2.5m} 57n {vcm+2.5m} 58n {vcm-2.5m} 119.5n {vcm-2.5m} 120.5n {vcm+2.5m}
+ 170n {vcm+2.5m} 171n {vcm})
ESEARCHP srcp srcp0 search 0 0.5
ESEARCHN srcn srcn0 search 0 -0.5

* TRIP-POINT SEARCH
* After each fast-clock decision the differential input moves against it by 8, 4, 2, 1, 0.5
* and 0.25 mV, so it ends within 0.25 mV of the trip point, over a span of +/-15.75 mV.
* Each step is charge from a window source into CSEARCH while the latch holds the decision.
VSTEP step 0 PWL(0 0 212n 0 212.2n 8m 217n 8m 217.2n 0 232n 0 232.2n 4m 237n 4m 237.2n 0
+ 252n 0 252.2n 2m 257n 2m 257.2n 0 272n 0 272.2n 1m 277n 1m 277.2n 0
+ 292n 0 292.2n 0.5m 297n 0.5m 297.2n 0 312n 0 312.2n 0.25m 317n 0.25m 317.2n 0)
BSEARCH search 0 I = v(step)*0.2m*(v(q) - v(qb))/{vdd}
CSEARCH search 0 1p
RSEARCH search 0 1t
RSP srcp inp 5k
RSN srcn inn 5k
CWP inp 0 20f                                         ; estimated wire load
CWN inn 0 20f                                         ; estimated wire load

XDUT inp inn p1d q qb dp dn vddc 0 comp

* OUTPUT LOADS
X11 q vdd logic_load
X12 qb vdd logic_load
X13 dp vrefp vrefn vdd decision_load
X14 dn vrefp vrefn vdd decision_load

.subckt nswitch_load G VCM
XM VCM G VCM 0 sg13_lv_nmos w=32u l=0.13u as=10.88p ad=10.88p ps=64.68u pd=64.68u     ; NMOS switch gates in situ
CW G 0 40f                                                                            ; estimated wire load
.ends nswitch_load

.subckt pswitch_load G VCM VDD
XM VCM G VCM VDD sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u     ; PMOS switch gates in situ
CW G 0 40f                                                                            ; estimated wire load
.ends pswitch_load

* four switch-control gates and one combiner input
.subckt logic_load IN VDD
XP1 o1 IN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN1 o1 IN 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP2 o2 IN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN2 o2 IN 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP3 o3 IN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN3 o3 IN 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP4 o4 IN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN4 o4 IN 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP5 o5 IN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN5 o5 IN 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
CW IN 0 5f                                                                            ; estimated wire load
.ends logic_load

* Cd2 drive in integ2: an inverter to a VREFP switch, a VREFN switch gate and the wire across
.subckt decision_load D VREFP VREFN VDD
XINV D DB VDD 0 sw_inv
XSWP VREFP VREFP DB VDD sw_refp
XSWN VREFN VREFN D 0 sw_refn
CW D 0 15f                                                                            ; estimated wire load
.ends decision_load

* Steps of up to 0.5 ns away from the edges gave the same resolve times to 0.003 ns.
.tran 0.1n 320n 0 0.5n
.save v(p1d) v(search) v(srcp) v(srcn) v(inp) v(inn) v(q) v(qb) v(dp) v(dn) i(VDDC)

.control
set num_threads=1
run
let half = vsupply/2

* POSITIVE DECISION (CLOCK 2)
meas tran t_clk1 when v(p1d)=$&half rise=2
let end1 = t_clk1 + 30n
meas tran t_q1 when v(q)=$&half rise=1 from=$&t_clk1 to=$&end1
meas tran t_qb1 when v(qb)=$&half fall=1 from=$&t_clk1 to=$&end1
let resolve_pos_ns = (max(t_q1, t_qb1) - t_clk1)*1e9

* NEGATIVE DECISION (CLOCK 3)
meas tran t_clk2 when v(p1d)=$&half rise=3
let end2 = t_clk2 + 30n
meas tran t_q2 when v(q)=$&half fall=1 from=$&t_clk2 to=$&end2
meas tran t_qb2 when v(qb)=$&half rise=1 from=$&t_clk2 to=$&end2
let resolve_neg_ns = (max(t_q2, t_qb2) - t_clk2)*1e9

let resolve_ns = max(resolve_pos_ns, resolve_neg_ns)

* TRIP POINT
meas tran v_trip find v(search) at=319n
let comp_offset_mv = v_trip*1e3

* KICKBACK THROUGH THE SOURCE RESISTORS
let kick = abs(v(inp) - v(srcp))
meas tran kick_max max kick from=$&t_clk1 to=$&end1
let kickback_mv = kick_max*1e3
let kick_p = (v(srcp) - v(inp))/5k
let kick_n = (v(srcn) - v(inn))/5k
let kick_end = t_clk1 + 5n
meas tran kick_charge_p integ kick_p from=$&t_clk1 to=$&kick_end
meas tran kick_charge_n integ kick_n from=$&t_clk1 to=$&kick_end
let kickback_fc = abs(kick_charge_p + kick_charge_n)*0.5e15
let kickback_diff_fc = abs(kick_charge_p - kick_charge_n)*1e15

* COMPARATOR CURRENT OVER TWO CLOCKS
let start = t_clk1 - 5n
let stop = start + 125n
meas tran i_comp avg i(VDDC) from=$&start to=$&stop
let comp_current_ua = -i_comp*1e6

echo "resolve_pos_ns = $&resolve_pos_ns"
echo "resolve_neg_ns = $&resolve_neg_ns"
echo "resolve_ns = $&resolve_ns"
echo "kickback_mv = $&kickback_mv"
echo "kickback_fc = $&kickback_fc"
echo "kickback_diff_fc = $&kickback_diff_fc"
echo "comp_current_ua = $&comp_current_ua"
echo "comp_offset_mv = $&comp_offset_mv"
.endc
.end
