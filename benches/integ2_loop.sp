integ2_loop: OTA2 loop gain, differential and common mode, in its hold and integrating networks
.include ../cells/ota.spice
.include ../cells/scswitch.spice

* TIMING
* The CMFB switches run for 32 clocks from power-up. Both networks then rest in their own
* phase for eight more clock periods, and the transient ends there.
.param tper = 62.5n
.param tramp = 0.5u
.param tstart = 1u

* SUPPLY, REFERENCES AND BIAS CURRENT
VSUP vdd_board 0 dc {vdd} pwl(0 0 {tramp} {vdd})
RSUP vdd_board VDD 0.2
CSUP VDD 0 100n
VCMS vcm_board 0 dc {vcm} pwl(0 0 {tramp} {vcm})
RVCM vcm_board VCM 10
CVCM VCM 0 1n
IBH 0 IBH dc {ibias} pwl(0 0 {tramp} {ibias})
RBH IBH 0 100meg
IBI 0 IBI dc {ibias} pwl(0 0 {tramp} {ibias})
RBI IBI 0 100meg
VLO LO 0 0

* INTEGRATOR RESET
* Ci is shorted until the CMFB clocks stop, so that the transient ends with the same zero
* charge on Ci that the resistors across it give the operating point.
VRST rst_src 0 dc 0 pwl(0 0 {tramp} {vdd} {tstart + 32*tper} {vdd} {tstart + 32*tper + 0.3n} 0)
VRSTB rstb_src 0 dc {vdd} pwl(0 0 {tramp} 0 {tstart + 32*tper} 0 {tstart + 32*tper + 0.3n} {vdd})
RRST rst_src RST 50
RRSTB rstb_src RSTB 50

* CMFB CLOCKS
* CKA is P2 and CKB is P1. They run for 32 clocks and then stop in the frozen phase of
* each network, whose level is also the dc value for the operating point.
VCKAH cka_h 0 dc {vdd} pulse({vdd} 0 {tstart + tper/2 - 1n} 0.3n 0.3n {tper/2 + 0.7n} {tper} 32)
VCKABH ckab_h 0 dc 0 pulse(0 {vdd} {tstart + tper/2 - 1n} 0.3n 0.3n {tper/2 + 0.7n} {tper} 32)
VCKBH ckb_h 0 dc 0 pulse(0 {vdd} {tstart + tper/2} 0.3n 0.3n {tper/2 - 1.3n} {tper} 32)
VCKBBH ckbb_h 0 dc {vdd} pulse({vdd} 0 {tstart + tper/2} 0.3n 0.3n {tper/2 - 1.3n} {tper} 32)
RCKAH cka_h CKAH 50
RCKABH ckab_h CKABH 50
RCKBH ckb_h CKBH 50
RCKBBH ckbb_h CKBBH 50
VCKAI cka_i 0 dc 0 pulse(0 {vdd} {tstart} 0.3n 0.3n {tper/2 - 1.3n} {tper} 32)
VCKABI ckab_i 0 dc {vdd} pulse({vdd} 0 {tstart} 0.3n 0.3n {tper/2 - 1.3n} {tper} 32)
VCKBI ckb_i 0 dc {vdd} pulse({vdd} 0 {tstart - 1n} 0.3n 0.3n {tper/2 + 0.7n} {tper} 32)
VCKBBI ckbb_i 0 dc 0 pulse(0 {vdd} {tstart - 1n} 0.3n 0.3n {tper/2 + 0.7n} {tper} 32)
RCKAI cka_i CKAI 50
RCKABI ckab_i CKABI 50
RCKBI ckb_i CKBI 50
RCKBBI ckbb_i CKBBI 50

* HOLD NETWORK (P2)
* Ci2 alone in feedback. The off top-plate switches load the virtual grounds.
XBH IBH VCM VBTH VBPH VBPCH VBNCH VBNH VDD 0 bias
XAH GHP GHN OHP OHN CMCH VBTH VBPH VBPCH VBNCH VBNH VDD 0 ota_core k=3
XFH FHP FHN CMCH VCM VBNH CKAH CKABH CKBH CKBBH VDD 0 ota_cmfb_vcm
XCIHP GHN FHP cap_cmim w=12.85u l=12.85u   ; Ci2, 250 fF
XCIHN GHP FHN cap_cmim w=12.85u l=12.85u
XZHP GHN FHP RST RSTB VDD 0 sw_tg
XZHN GHP FHN RST RSTB VDD 0 sw_tg
XTHP GHP VCM LO VDD VDD 0 sw_tg
XTHN GHN VCM LO VDD VDD 0 sw_tg
XKH FHP FHN LO QH QBH DPH DNH VDD 0 comp
CWHP FHP 0 20f   ; estimated wiring to comp2
CWHN FHN 0 20f

* INTEGRATING NETWORK (P1)
* Cs2, Cd2 and Cf2 (450 fF a side) share one top plate and its switch, with their bottom
* plates on the reference or VCM side. Ci2 in feedback.
XBI IBI VCM VBTI VBPI VBPCI VBNCI VBNI VDD 0 bias
XAI GIP GIN OIP OIN CMCI VBTI VBPI VBPCI VBNCI VBNI VDD 0 ota_core k=3
XFI FIP FIN CMCI VCM VBNI CKAI CKABI CKBI CKBBI VDD 0 ota_cmfb_vcm
XCIIP GIN FIP cap_cmim w=12.85u l=12.85u   ; Ci2, 250 fF
XCIIN GIP FIN cap_cmim w=12.85u l=12.85u
XZIP GIN FIP RST RSTB VDD 0 sw_tg
XZIN GIP FIN RST RSTB VDD 0 sw_tg
XTIP GIP TIP VDD LO VDD 0 sw_tg
XTIN GIN TIN VDD LO VDD 0 sw_tg
XCSIP TIP BIP cap_cmim w=17.3u l=17.3u   ; Cs2 + Cd2 + Cf2, 450 fF
XCSIN TIN BIN cap_cmim w=17.3u l=17.3u
XRIP BIP VCM VDD LO VDD 0 sw_tg
XRIN BIN VCM VDD LO VDD 0 sw_tg
XKI FIP FIN LO QI QBI DPI DNI VDD 0 comp
CWIP FIP 0 20f   ; estimated wiring to comp2
CWIN FIN 0 20f
CWTIP TIP 0 5f   ; estimated wiring, top plates
CWTIN TIN 0 5f
CWBIP BIP 0 20f   ; estimated wiring, bottom plate buses
CWBIN BIN 0 20f

* SETTLED CHARGE
* Without these the frozen networks have no dc path at the virtual grounds and at CMC.
* The sources are set from the transient before the operating point is taken, and the
* resistors are then lowered to 10 MOhm. At 85 C the switch junctions leak 20 to 100 pA
* into these nodes, which across 1 GOhm moved the output common mode 10 to 14 mV off the
* transient. 10 MOhm keeps that drop near 1 mV, and every RC corner stays two decades
* below the crossovers.
RCIHP GHN FHP 1g
RCIHN GHP FHN 1g
RCIIP GIN FIP 1g
RCIIN GIP FIN 1g
RKHCP FHP khcp 1g
VKHCP khcp CMCH dc 0
RKHCN FHN khcn 1g
VKHCN khcn CMCH dc 0
RKHSP xfh.cstp khsp 1g
VKHSP khsp xfh.csbp dc 0
RKHSN xfh.cstn khsn 1g
VKHSN khsn xfh.csbn dc 0
RKICP FIP kicp 1g
VKICP kicp CMCI dc 0
RKICN FIN kicn 1g
VKICN kicn CMCI dc 0
RKISP xfi.cstp kisp 1g
VKISP kisp xfi.csbp dc 0
RKISN xfi.cstn kisn 1g
VKISN kisn xfi.csbn dc 0

* LOOP PROBES
* One series source and one injected current on each output, set by the ac runs below.
VPHP FHP OHP dc 0 ac 0
VPHN FHN OHN dc 0 ac 0
IPHP 0 FHP dc 0 ac 0
IPHN 0 FHN dc 0 ac 0
VPIP FIP OIP dc 0 ac 0
VPIN FIN OIN dc 0 ac 0
IPIP 0 FIP dc 0 ac 0
IPIN 0 FIN dc 0 ac 0

* LATCH STATES
* The loads' SR latches hold in reset, so each has two operating points. Without a hint the
* .op failed to converge at ss, -40 C, 1.08 V.
.nodeset v(QH)=0 v(QBH)={vdd} v(QI)=0 v(QBI)={vdd}

.csparam tfirst = {tstart}
.csparam tperiod = {tper}
.csparam tstop = {tstart + 40*tper}
.csparam vcm_set = {vcm}
.control
set num_threads=1
save v(OHP) v(OHN) v(OIP) v(OIN) v(FHP) v(FHN) v(FIP) v(FIN) i(VPHP) i(VPHN) i(VPIP) i(VPIN) v(CMCH) v(CMCI) v(xfh.cstp) v(xfh.csbp) v(xfh.cstn) v(xfh.csbn) v(xfi.cstp) v(xfi.csbp) v(xfi.cstn) v(xfi.csbn)

* POWER-UP TRANSIENT
tran 0.5n $&tstop 0 1n
let vocm_h = (v(OHP) + v(OHN))/2
let vocm_i = (v(OIP) + v(OIN))/2
let tend = tfirst + 40*tperiod - 1n
meas tran cm_h_tran find vocm_h at=$&tend
meas tran cm_i_tran find vocm_i at=$&tend
let khcp = v(OHP)-v(CMCH)
let khcn = v(OHN)-v(CMCH)
let khsp = v(xfh.cstp)-v(xfh.csbp)
let khsn = v(xfh.cstn)-v(xfh.csbn)
let kicp = v(OIP)-v(CMCI)
let kicn = v(OIN)-v(CMCI)
let kisp = v(xfi.cstp)-v(xfi.csbp)
let kisn = v(xfi.cstn)-v(xfi.csbn)
meas tran khcp_v find khcp at=$&tend
meas tran khcn_v find khcn at=$&tend
meas tran khsp_v find khsp at=$&tend
meas tran khsn_v find khsn at=$&tend
meas tran kicp_v find kicp at=$&tend
meas tran kicn_v find kicn at=$&tend
meas tran kisp_v find kisp at=$&tend
meas tran kisn_v find kisn at=$&tend

* CMFB SETTLING
* Last clock whose end finds either output common mode more than 2 mV from its value
* at the end of clock 31. A common mode more than 50 mV from VCM there is not regulated
* (an output at a rail or a dead CMFB), so no settling can be read from it.
let tn = tfirst + 31*tperiod - 2n
let cmh_last = -1
let cmi_last = -1
meas tran cmh_last find vocm_h at=$&tn
meas tran cmi_last find vocm_i at=$&tn
if abs(cmh_last - vcm_set) > 50m | abs(cmi_last - vcm_set) > 50m
  echo "cmfb_settle_clk = failed: output common mode not regulated at clock 31"
  quit 1
end
let settle_clk = 0
let n = 1
while n < 31
  let tn = tfirst + n*tperiod - 2n
  let cmh_n = -1
  let cmi_n = -1
  meas tran cmh_n find vocm_h at=$&tn
  meas tran cmi_n find vocm_i at=$&tn
  if cmh_n < 0 | cmi_n < 0
    echo "cmfb_settle_clk = failed: no common mode at the end of clock $&n"
    quit 1
  end
  if abs(cmh_n - cmh_last) > 2m | abs(cmi_n - cmi_last) > 2m
    let settle_clk = n
  end
  let n = n + 1
end
echo "cmfb_settle_clk = $&settle_clk"

* FROZEN OPERATING POINT
alter rcihp = 10meg
alter rcihn = 10meg
alter rciip = 10meg
alter rciin = 10meg
alter rkhcp = 10meg
alter rkhcn = 10meg
alter rkhsp = 10meg
alter rkhsn = 10meg
alter rkicp = 10meg
alter rkicn = 10meg
alter rkisp = 10meg
alter rkisn = 10meg
alter vkhcp dc = $&khcp_v
alter vkhcn dc = $&khcn_v
alter vkhsp dc = $&khsp_v
alter vkhsn dc = $&khsn_v
alter vkicp dc = $&kicp_v
alter vkicn dc = $&kicn_v
alter vkisp dc = $&kisp_v
alter vkisn dc = $&kisn_v

* Every DC-path resistor of both networks must be at 10 MOhm for the .op.
let rop = vector(12)
let rop[0] = @rcihp[resistance]
let rop[1] = @rcihn[resistance]
let rop[2] = @rciip[resistance]
let rop[3] = @rciin[resistance]
let rop[4] = @rkhcp[resistance]
let rop[5] = @rkhcn[resistance]
let rop[6] = @rkhsp[resistance]
let rop[7] = @rkhsn[resistance]
let rop[8] = @rkicp[resistance]
let rop[9] = @rkicn[resistance]
let rop[10] = @rkisp[resistance]
let rop[11] = @rkisn[resistance]
if maximum(rop) > 10.001meg | minimum(rop) < 9.999meg
  echo "pm_dm_deg = failed: a DC-path resistor is not at 10 MOhm for the operating point"
  echo "pm_cm_deg = failed: a DC-path resistor is not at 10 MOhm for the operating point"
  quit 1
end
op
let cm_h_op = (v(OHP) + v(OHN))/2
let cm_i_op = (v(OIP) + v(OIN))/2
let cm_h_tr = tran1.cm_h_tran
let cm_i_tr = tran1.cm_i_tran
let err_h = abs(cm_h_op - cm_h_tr)
let err_i = abs(cm_i_op - cm_i_tr)
let err_mv = 500*(err_h + err_i + abs(err_h - err_i))
echo "vocm_hold_tran_v = $&cm_h_tr"
echo "vocm_hold_op_v = $&cm_h_op"
echo "vocm_integ_tran_v = $&cm_i_tr"
echo "vocm_integ_op_v = $&cm_i_op"
echo "vcm_op_err_mv = $&err_mv"
if err_mv > 10
  echo "pm_dm_deg = failed: the operating point is off the settled common mode"
  echo "pm_cm_deg = failed: the operating point is off the settled common mode"
  quit 1
end

* AC RUNS
* Differential, then common mode. Voltage injection first, current injection second.
alter @vphp[acmag] = 0.5
alter @vphn[acmag] = 0.5
alter @vphn[acphase] = 180
alter @vpip[acmag] = 0.5
alter @vpin[acmag] = 0.5
alter @vpin[acphase] = 180
ac dec 40 10k 20g
let tv_h = -(v(OHP) - v(OHN))/(v(FHP) - v(FHN))
let tv_i = -(v(OIP) - v(OIN))/(v(FIP) - v(FIN))
alter @vphp[acmag] = 0
alter @vphn[acmag] = 0
alter @vpip[acmag] = 0
alter @vpin[acmag] = 0
alter @iphp[acmag] = 0.5
alter @iphn[acmag] = 0.5
alter @iphn[acphase] = 180
alter @ipip[acmag] = 0.5
alter @ipin[acmag] = 0.5
alter @ipin[acphase] = 180
ac dec 40 10k 20g
let ti_h = (i(vphp) - i(vphn))/(1 - i(vphp) + i(vphn))
let ti_i = (i(vpip) - i(vpin))/(1 - i(vpip) + i(vpin))
let t_dm_h = (ac1.tv_h*ti_h - 1)/(ac1.tv_h + ti_h + 2)
let t_dm_i = (ac1.tv_i*ti_i - 1)/(ac1.tv_i + ti_i + 2)
let a_dm_h = abs(t_dm_h)
let a_dm_i = abs(t_dm_i)
let p_dm_h = 180/pi*cph(t_dm_h)
let p_dm_i = 180/pi*cph(t_dm_i)
let ugf_dm_h = 0
let ugf_dm_i = 0
meas ac ugf_dm_h when a_dm_h=1 fall=1
meas ac ugf_dm_i when a_dm_i=1 fall=1
if ugf_dm_h = 0 | ugf_dm_i = 0
  echo "pm_dm_deg = failed: no differential crossover"
  quit 1
end
meas ac ph_dm_h find p_dm_h at=$&ugf_dm_h
meas ac ph_dm_i find p_dm_i at=$&ugf_dm_i

alter @iphp[acmag] = 0
alter @iphn[acmag] = 0
alter @ipip[acmag] = 0
alter @ipin[acmag] = 0
alter @vphp[acmag] = 0.5
alter @vphn[acmag] = 0.5
alter @vphn[acphase] = 0
alter @vpip[acmag] = 0.5
alter @vpin[acmag] = 0.5
alter @vpin[acphase] = 0
ac dec 40 10k 20g
let tv_h = -(v(OHP) + v(OHN))/(v(FHP) + v(FHN))
let tv_i = -(v(OIP) + v(OIN))/(v(FIP) + v(FIN))
alter @vphp[acmag] = 0
alter @vphn[acmag] = 0
alter @vpip[acmag] = 0
alter @vpin[acmag] = 0
alter @iphp[acmag] = 0.5
alter @iphn[acmag] = 0.5
alter @iphn[acphase] = 0
alter @ipip[acmag] = 0.5
alter @ipin[acmag] = 0.5
alter @ipin[acphase] = 0
ac dec 40 10k 20g
let ti_h = (i(vphp) + i(vphn))/(1 - i(vphp) - i(vphn))
let ti_i = (i(vpip) + i(vpin))/(1 - i(vpip) - i(vpin))
let t_cm_h = (ac3.tv_h*ti_h - 1)/(ac3.tv_h + ti_h + 2)
let t_cm_i = (ac3.tv_i*ti_i - 1)/(ac3.tv_i + ti_i + 2)
let a_cm_h = abs(t_cm_h)
let a_cm_i = abs(t_cm_i)
let p_cm_h = 180/pi*cph(t_cm_h)
let p_cm_i = 180/pi*cph(t_cm_i)
let ugf_cm_h = 0
let ugf_cm_i = 0
meas ac ugf_cm_h when a_cm_h=1 fall=1
meas ac ugf_cm_i when a_cm_i=1 fall=1
if ugf_cm_h = 0 | ugf_cm_i = 0
  echo "pm_cm_deg = failed: no common-mode crossover"
  quit 1
end
meas ac ph_cm_h find p_cm_h at=$&ugf_cm_h
meas ac ph_cm_i find p_cm_i at=$&ugf_cm_i

* FIGURES
let pm_dm_hold = 180 + ac2.ph_dm_h
let pm_dm_integ = 180 + ac2.ph_dm_i
let pm_cm_hold = 180 + ph_cm_h
let pm_cm_integ = 180 + ph_cm_i
let pm_dm = (pm_dm_hold + pm_dm_integ - abs(pm_dm_hold - pm_dm_integ))/2
let pm_cm = (pm_cm_hold + pm_cm_integ - abs(pm_cm_hold - pm_cm_integ))/2
let fu_dm_hold = ac2.ugf_dm_h/1e6
let fu_dm_integ = ac2.ugf_dm_i/1e6
let fu_cm_hold = ugf_cm_h/1e6
let fu_cm_integ = ugf_cm_i/1e6
echo "pm_dm_hold_deg = $&pm_dm_hold"
echo "pm_dm_integ_deg = $&pm_dm_integ"
echo "ugf_dm_hold_mhz = $&fu_dm_hold"
echo "ugf_dm_integ_mhz = $&fu_dm_integ"
echo "pm_cm_hold_deg = $&pm_cm_hold"
echo "pm_cm_integ_deg = $&pm_cm_integ"
echo "ugf_cm_hold_mhz = $&fu_cm_hold"
echo "ugf_cm_integ_mhz = $&fu_cm_integ"
echo "pm_dm_deg = $&pm_dm"
echo "pm_cm_deg = $&pm_cm"
.endc
.end
