top_dc: whole modulator from a supply ramp, half-scale DC input, combined output
.include bench_common.inc
.include combiner_cosim.inc
.include ../cells/mash_core.spice

* CLOCK, RESET AND TEST
* RST_N is released 20 ns before clock 1, after the supply and references have ramped.
.param nclocks = 386
VCLK clk_board 0 pulse(0 {vdd} {tstart} 0.5n 0.5n {tper/2 - 0.5n} {tper})
RCLK clk_board CLK 50
VRST rst_board 0 pwl(0 0 {tstart - 20n} 0 {tstart - 19.5n} {vdd})
RRST rst_board RST_N 200
VTEST test_board 0 0
RTEST test_board TEST 200

* INPUT
* Half scale: vin = +0.25 V differential around VCM, from a 1 kohm driver.
VINP inp_board 0 pwl(0 0 {tramp} {vcm + 0.125})
VINN inn_board 0 pwl(0 0 {tramp} {vcm - 0.125})
RINP inp_board INP 1k
RINN inn_board INN 1k

* MODULATOR AND LOGIC
XCORE INP INN VREFP VREFN VCM IBIAS CLK V1 V2 VDD VSS mash_core
XLOGIC CLK RST_N TEST V1 V2 DOUT1 DOUT0 combiner_cosim

* SOLVER
* 386 clocks at the project's reltol of 1e-4 take about 90 minutes at ss_cold. The combiner's
* XSPICE devices make ngspice force trtol to 1, so xtrtol restores its default of 7. With reltol
* at 2e-3 and a 2 ns maximum step the run fits in 20 CPU-minutes, and the mean over 320 clocks
* and the supply current need nothing finer (doc/cpu_budget.md). With integ1 extracted, one
* run at ss_cold stopped on 'timestep too small' at clock 116. A 1 TOhm shunt on every node,
* 0.5 pA at 0.5 V, carried the same run through (doc/failures/top-dc-timestep.md). Looser
* tolerances stopped in the same way, 4e-3 at ff_hot and 3e-3 at ss_cold
* (doc/failures/top-dc-reltol4m.md).
.option reltol=2e-3 rshunt=1e12

.control
set xtrtol=7
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(DOUT1) v(DOUT0) v(RST_N) v(XCORE.Y1P) v(XCORE.Y1N) v(XCORE.Y2P) v(XCORE.Y2N) i(VSUP)
let tstop = tfirst + ncycles*tperiod
tran 1n $&tstop 0 2n
let dout1 = v(DOUT1)
let dout0 = v(DOUT0)
let rst_n = v(RST_N)
let isupply = i(VSUP)
wrdata top_dc.dat dout1 dout0 rst_n isupply

* START-UP
* Output common modes at clock 32, against VCM.
let t32 = tfirst + 31*tperiod + 30n
let cm1 = 0.5*(v(XCORE.Y1P) + v(XCORE.Y1N))
let cm2 = 0.5*(v(XCORE.Y2P) + v(XCORE.Y2N))
meas tran cm1_32 find cm1 at=$&t32
meas tran cm2_32 find cm2 at=$&t32
let cm1_error_mv = 1000*abs(cm1_32 - vcommon)
let cm2_error_mv = 1000*abs(cm2_32 - vcommon)
echo "cm1_error_mv = $&cm1_error_mv"
echo "cm2_error_mv = $&cm2_error_mv"

* TIME POINTS, ITERATIONS AND CPU
rusage all
.endc
.csparam tfirst = {tstart}
.csparam tperiod = {tper}
.csparam vcommon = {vcm}
.csparam ncycles = {nclocks}
.end
