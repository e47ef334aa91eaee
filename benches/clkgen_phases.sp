clkgen_phases: non-overlap gaps, delayed-phase lags and supply current

.csparam vsupply={vdd}

* SUPPLY AND CLOCK
VDD vdd 0 {vdd}
VCM vcm 0 {vcm}
VCLK clksrc 0 PULSE(0 {vdd} 10n 0.5n 0.5n 30.75n 62.5n)
RCLK clksrc clk 50                                    ; off-chip clock source impedance

XDUT clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen

* PHASE LOADS
X1 p1 vcm nswitch_load
X2 p1d vcm nswitch_load
X3 p2 vcm nswitch_load
X4 p2d vcm nswitch_load
X5 p1b vcm vdd pswitch_load
X6 p1db vcm vdd pswitch_load
X7 p2b vcm vdd pswitch_load
X8 p2db vcm vdd pswitch_load

.subckt nswitch_load G VCM
XM VCM G VCM 0 sg13_lv_nmos w=32u l=0.13u as=10.88p ad=10.88p ps=64.68u pd=64.68u     ; NMOS switch gates in situ
CW G 0 40f                                                                            ; estimated wire load
.ends nswitch_load

.subckt pswitch_load G VCM VDD
XM VCM G VCM VDD sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u     ; PMOS switch gates in situ
CW G 0 40f                                                                            ; estimated wire load
.ends pswitch_load

.tran 20p 200n
.save v(clk) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) i(VDD)

.control
set num_threads=1
run
let half = vsupply/2
let lo = 0.1*vsupply
let hi = 0.9*vsupply

* GAPS AND LAGS
* Every edge time starts at -1, so that an edge that never happens fails the run in place of
* leaving a figure of zero.
foreach edge_time t_p2_fall t_p1_rise t_p2d_fall t_p1_fall t_p2_rise t_p1d_fall
  let $edge_time = -1
end
meas tran t_p2_fall when v(p2)=$&half fall=1 from=70n
meas tran t_p1_rise when v(p1)=$&half rise=1 from=70n
meas tran t_p2d_fall when v(p2d)=$&half fall=1 from=70n
meas tran t_p1_fall when v(p1)=$&half fall=1 from=101n
meas tran t_p2_rise when v(p2)=$&half rise=1 from=101n
meas tran t_p1d_fall when v(p1d)=$&half fall=1 from=101n
if t_p2_fall < 0 | t_p1_rise < 0 | t_p2d_fall < 0 | t_p1_fall < 0 | t_p2_rise < 0 | t_p1d_fall < 0
  echo "gap_min_ns = failed: a phase edge did not happen"
  quit 1
end
let gap_21 = (t_p1_rise - t_p2_fall)*1e9
let gap_12 = (t_p2_rise - t_p1_fall)*1e9
let gap_min_ns = min(gap_12, gap_21)
let gap_max_ns = max(gap_12, gap_21)
let p1d_lag_ns = (t_p1d_fall - t_p1_fall)*1e9
let p2d_lag_ns = (t_p2d_fall - t_p2_fall)*1e9

* EDGES
let edge = 0
foreach node p1 p1b p1d p1db p2 p2b p2d p2db
  let tr_a = -1
  let tr_b = -1
  let tf_a = -1
  let tf_b = -1
  meas tran tr_a when v($node)=$&lo rise=1 from=70n
  meas tran tr_b when v($node)=$&hi rise=1 from=70n
  meas tran tf_a when v($node)=$&hi fall=1 from=70n
  meas tran tf_b when v($node)=$&lo fall=1 from=70n
  if tr_a < 0 | tr_b < 0 | tf_a < 0 | tf_b < 0
    echo "edge_max_ns = failed: an edge of $node did not happen"
    quit 1
  end
  let edge = max(edge, max(tr_b - tr_a, tf_b - tf_a))
end
let edge_max_ns = edge*1e9

* COMPLEMENT SKEW
let skew = 0
meas tran ts_a when v(p1)=$&half rise=1 from=70n
meas tran ts_b when v(p1b)=$&half fall=1 from=70n
meas tran ts_c when v(p1)=$&half fall=1 from=70n
meas tran ts_d when v(p1b)=$&half rise=1 from=70n
let skew = max(skew, max(abs(ts_b - ts_a), abs(ts_d - ts_c)))
meas tran ts_a when v(p1d)=$&half rise=1 from=70n
meas tran ts_b when v(p1db)=$&half fall=1 from=70n
meas tran ts_c when v(p1d)=$&half fall=1 from=70n
meas tran ts_d when v(p1db)=$&half rise=1 from=70n
let skew = max(skew, max(abs(ts_b - ts_a), abs(ts_d - ts_c)))
meas tran ts_a when v(p2)=$&half rise=1 from=70n
meas tran ts_b when v(p2b)=$&half fall=1 from=70n
meas tran ts_c when v(p2)=$&half fall=1 from=70n
meas tran ts_d when v(p2b)=$&half rise=1 from=70n
let skew = max(skew, max(abs(ts_b - ts_a), abs(ts_d - ts_c)))
meas tran ts_a when v(p2d)=$&half rise=1 from=70n
meas tran ts_b when v(p2db)=$&half fall=1 from=70n
meas tran ts_c when v(p2d)=$&half fall=1 from=70n
meas tran ts_d when v(p2db)=$&half rise=1 from=70n
let skew = max(skew, max(abs(ts_b - ts_a), abs(ts_d - ts_c)))
let complement_skew_ns = skew*1e9

* SUPPLY CURRENT
meas tran i_mean avg i(VDD) from=70n to=132.5n
let clkgen_current_ua = -i_mean*1e6

echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "p1d_lag_ns = $&p1d_lag_ns"
echo "p2d_lag_ns = $&p2d_lag_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "complement_skew_ns = $&complement_skew_ns"
echo "clkgen_current_ua = $&clkgen_current_ua"
.endc
.end
