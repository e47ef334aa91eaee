comp_offset: comparator offset, decision times, kickback, input capacitance and current

.include ../cells/scswitch.spice

.csparam vsupply={vdd}

* SUPPLIES
VDDC vddc 0 {vdd}                                     ; comparator's own supply, for its current
VDDK vddk 0 {vdd}                                     ; clock driver
VDD vdd 0 {vdd}
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}

* CLOCK
* Three clocks at 16 MHz for the decisions, then eight at 62.5 MHz for the trip-point search.
* The clock reaches the comparator through a driver like clkgen's, loaded as P1D is.
VCLK clkslow 0 PULSE(0 {vdd} 10n 0.2n 0.2n 31.05n 62.5n 3)
VCLKF clksrc clkslow PULSE(0 {vdd} 200n 0.2n 0.2n 7.8n 16n 8)
RCLK clksrc clkin 50
XCKA ck1 clkin vddk 0 sw_inv_bench wp=2u wn=1u
XCKB clkdrv ck1 vddk 0 sw_inv_bench wp=8u wn=4u
XCKL clkdrv nswitch_load
CWCLK clkdrv 0 40f                                    ; estimated wire load
VMCLK clkdrv clk 0                                    ; clock pin current

* INPUT
* Clock 1 decides -50 mV. In the reset after it the input moves to +5 mV, which gives the
* reset-phase input capacitance. Clock 2 decides +5 mV and clock 3 -5 mV, each after a
* decision of the other sign. Clock 2's edges give the kickback. Ten nanoseconds into clock 3
* the input moves to -55 mV, which gives the input capacitance while the latch holds.
VINP srcp0 0 PWL(0 {vcm-25m} 55n {vcm-25m} 56n {vcm+2.5m} 117n {vcm+2.5m} 118n {vcm-2.5m}
+ 145n {vcm-2.5m} 146n {vcm-27.5m} 170n {vcm-27.5m} 171n {vcm})
VINN srcn0 0 PWL(0 {vcm+25m} 55n {vcm+25m} 56n {vcm-2.5m} 117n {vcm-2.5m} 118n {vcm+2.5m}
+ 145n {vcm+2.5m} 146n {vcm+27.5m} 170n {vcm+27.5m} 171n {vcm})
ESEARCHP srcp srcp0 search 0 0.5
ESEARCHN srcn srcn0 search 0 -0.5

* TRIP-POINT SEARCH
* After each fast-clock decision the differential input moves against it by 16, 8, 4, 2, 1,
* 0.5, 0.25 and 0.125 mV, so it ends within 0.125 mV of the trip point, over +/-31.9 mV.
* Each step is charge from a window source into CSEARCH while the latch holds the decision.
VSTEP step 0 PWL(0 0 203n 0 203.2n 16m 208n 16m 208.2n 0 219n 0 219.2n 8m 224n 8m 224.2n 0
+ 235n 0 235.2n 4m 240n 4m 240.2n 0 251n 0 251.2n 2m 256n 2m 256.2n 0
+ 267n 0 267.2n 1m 272n 1m 272.2n 0 283n 0 283.2n 0.5m 288n 0.5m 288.2n 0
+ 299n 0 299.2n 0.25m 304n 0.25m 304.2n 0 315n 0 315.2n 0.125m 320n 0.125m 320.2n 0)
BSEARCH search 0 I = v(step)*0.2m*(v(q) - v(qb))/{vdd}
CSEARCH search 0 1p
RSEARCH search 0 1t

* SOURCE AND PINS
* The 5 kOhm per side stands for the first integrator's closed-loop output resistance, as in
* comp_resolve. The zero-volt sources at the pins give the comparator's own input charge.
RSP srcp inp 5k
RSN srcn inn 5k
CWP inp 0 20f                                         ; estimated wire load
CWN inn 0 20f                                         ; estimated wire load
VMP inp inp_pin 0
VMN inn inn_pin 0

XDUT inp_pin inn_pin clk q qb dp dn vddc 0 comp

* OUTPUT LOADS
X11 q vdd logic_load
X12 qb vdd logic_load
X13 dp vrefp vrefn vdd decision_load
X14 dn vrefp vrefn vdd decision_load

.subckt sw_inv_bench Y A VDD VSS wp=1u wn=0.5u
XP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={0.34u*wp} ad={0.34u*wp} ps={2*wp+0.68u} pd={2*wp+0.68u}
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u as={0.34u*wn} ad={0.34u*wn} ps={2*wn+0.68u} pd={2*wn+0.68u}
.ends sw_inv_bench

.subckt nswitch_load G
XM 0 G 0 0 sg13_lv_nmos w=32u l=0.13u as=10.88p ad=10.88p ps=64.68u pd=64.68u       ; NMOS switch gates in situ
.ends nswitch_load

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

* The kick and reset-capacitance figures moved by 1 to 2 fC and 27 fF with a 0.5 ns
* maximum step, so the step is held to 0.05 ns over the whole run.
.tran 0.05n 340n 0 0.05n
.save v(clk) v(search) v(inp) v(inn) v(q) v(qb) v(dp) v(dn) i(VDDC) i(VMP) i(VMN) i(VMCLK)

.control
set num_threads=1
run
let half = vsupply/2
let failed = 0

* CLOCK EDGES
let t_rise1 = -1
let t_rise2 = -1
let t_rise3 = -1
let t_fall2 = -1
meas tran t_rise1 when v(clk)=$&half rise=1
meas tran t_rise2 when v(clk)=$&half rise=2
meas tran t_rise3 when v(clk)=$&half rise=3
meas tran t_fall2 when v(clk)=$&half fall=2
if t_rise1 < 0 or t_rise2 < 0 or t_rise3 < 0 or t_fall2 < 0
  echo "resolve_ns = failed: a clock edge is missing"
  quit 1
end

* POSITIVE DECISION (CLOCK 2)
* Q and DP must rise, QB fall and DN end low. A missing crossing keeps -1 and fails.
let end2 = t_rise2 + 25n
let t_q2 = -1
let t_qb2 = -1
let t_dp2 = -1
meas tran t_q2 when v(q)=$&half rise=1 from=$&t_rise2 to=$&end2
meas tran t_qb2 when v(qb)=$&half fall=1 from=$&t_rise2 to=$&end2
meas tran t_dp2 when v(dp)=$&half rise=1 from=$&t_rise2 to=$&end2
meas tran dn2_max max v(dn) from=$&t_rise2 to=$&end2
meas tran dn2_end find v(dn) at=$&end2
if t_q2 < t_rise2 or t_qb2 < t_rise2 or t_dp2 < t_rise2 or dn2_end > half
  echo "resolve_ns = failed: no positive decision at clock 2"
  let failed = 1
end

* NEGATIVE DECISION (CLOCK 3)
let end3 = t_rise3 + 25n
let t_q3 = -1
let t_qb3 = -1
let t_dn3 = -1
meas tran t_q3 when v(q)=$&half fall=1 from=$&t_rise3 to=$&end3
meas tran t_qb3 when v(qb)=$&half rise=1 from=$&t_rise3 to=$&end3
meas tran t_dn3 when v(dn)=$&half rise=1 from=$&t_rise3 to=$&end3
meas tran dp3_max max v(dp) from=$&t_rise3 to=$&end3
meas tran dp3_end find v(dp) at=$&end3
if t_q3 < t_rise3 or t_qb3 < t_rise3 or t_dn3 < t_rise3 or dp3_end > half
  echo "resolve_ns = failed: no negative decision at clock 3"
  let failed = 1
end
if failed > 0
  quit 1
end

let resolve_pos_ns = (max(t_q2, t_qb2) - t_rise2)*1e9
let resolve_neg_ns = (max(t_q3, t_qb3) - t_rise3)*1e9
let resolve_ns = max(resolve_pos_ns, resolve_neg_ns)
let decide_ns = max(t_dp2 - t_rise2, t_dn3 - t_rise3)*1e9
let glitch_v = max(dn2_max, dp3_max)

* KICKBACK AT CLOCK 2
* Charge into the comparator's pins from 1 ns before each clock edge to 10 ns after it,
* common mode per input. Positive means that the comparator takes charge from its source.
let k1 = t_rise2 - 1n
let k2 = t_rise2 + 10n
let k3 = t_fall2 - 1n
let k4 = t_fall2 + 10n
meas tran qe_p integ i(VMP) from=$&k1 to=$&k2
meas tran qe_n integ i(VMN) from=$&k1 to=$&k2
meas tran qr_p integ i(VMP) from=$&k3 to=$&k4
meas tran qr_n integ i(VMN) from=$&k3 to=$&k4
let kick_eval_fc = (qe_p + qe_n)*0.5e15
let kick_reset_fc = (qr_p + qr_n)*0.5e15
let kick_eval_diff_fc = (qe_p - qe_n)*1e15

* The largest common-mode charge held at any instant of each window, which is what moves the
* source's common mode before the charge is given back.
let qcm = integ(0.5*(i(VMP) + i(VMN)))
meas tran qcm_e0 find qcm at=$&k1
meas tran qcm_emax max qcm from=$&k1 to=$&k2
meas tran qcm_emin min qcm from=$&k1 to=$&k2
meas tran qcm_r0 find qcm at=$&k3
meas tran qcm_rmax max qcm from=$&k3 to=$&k4
meas tran qcm_rmin min qcm from=$&k3 to=$&k4
let kick_eval_peak_fc = max(qcm_emax - qcm_e0, qcm_e0 - qcm_emin)*1e15
let kick_reset_peak_fc = max(qcm_rmax - qcm_r0, qcm_r0 - qcm_rmin)*1e15

* CLOCK PIN LOAD
meas tran qclk integ i(VMCLK) from=$&k1 to=$&k2
let clock_load_ff = qclk/vsupply*1e15

* INPUT CAPACITANCE, DIFFERENTIAL HALF-CIRCUIT
* Pin charge over the pin voltage for the input steps at 55 ns (reset, 27.5 mV a side) and
* 145 ns (latch holding after clock 3, 25 mV a side).
meas tran qcr_p integ i(VMP) from=52n to=70n
meas tran qcr_n integ i(VMN) from=52n to=70n
meas tran vcr_p1 find v(inp) at=52n
meas tran vcr_p2 find v(inp) at=70n
meas tran vcr_n1 find v(inn) at=52n
meas tran vcr_n2 find v(inn) at=70n
let cin_reset_ff = (qcr_p - qcr_n)/((vcr_p2 - vcr_p1) - (vcr_n2 - vcr_n1))*1e15
meas tran qce_p integ i(VMP) from=143n to=160n
meas tran qce_n integ i(VMN) from=143n to=160n
meas tran vce_p1 find v(inp) at=143n
meas tran vce_p2 find v(inp) at=160n
meas tran vce_n1 find v(inn) at=143n
meas tran vce_n2 find v(inn) at=160n
let cin_eval_ff = (qce_p - qce_n)/((vce_p2 - vce_p1) - (vce_n2 - vce_n1))*1e15

* TRIP POINT
* The last step ends at 320.2 ns.
meas tran v_trip find v(search) at=323n
let comp_offset_mv = v_trip*1e3
if abs(comp_offset_mv) > 31.5
  echo "comp_offset_mv = failed: the search ended at the edge of its span"
  quit 1
end

* CURRENT
* supply_ua is the comparator's average supply current over clocks 2 and 3 at 16 MHz, and
* static_ua the same with the clock stopped in reset, from 325 to 340 ns.
let s1 = t_rise2 - 5n
let s2 = s1 + 125n
meas tran i_run avg i(VDDC) from=$&s1 to=$&s2
meas tran i_static avg i(VDDC) from=325n to=340n
let supply_ua = -i_run*1e6
let static_ua = -i_static*1e6

echo "comp_offset_mv = $&comp_offset_mv"
echo "resolve_pos_ns = $&resolve_pos_ns"
echo "resolve_neg_ns = $&resolve_neg_ns"
echo "resolve_ns = $&resolve_ns"
echo "decide_ns = $&decide_ns"
echo "glitch_v = $&glitch_v"
echo "kick_eval_fc = $&kick_eval_fc"
echo "kick_reset_fc = $&kick_reset_fc"
echo "kick_eval_diff_fc = $&kick_eval_diff_fc"
echo "kick_eval_peak_fc = $&kick_eval_peak_fc"
echo "kick_reset_peak_fc = $&kick_reset_peak_fc"
echo "cin_reset_ff = $&cin_reset_ff"
echo "cin_eval_ff = $&cin_eval_ff"
echo "clock_load_ff = $&clock_load_ff"
echo "supply_ua = $&supply_ua"
echo "static_ua = $&static_ua"
.endc
.end
