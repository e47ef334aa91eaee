top_seq: whole modulator over 48 clocks of a slow input ramp, stage by stage, raw bits in the last 8
.include bench_common.inc
.include combiner_cosim.inc
.include ../cells/mash_core.spice

* CLOCK, RESET AND TEST
.param nclocks = 66
VCLK clk_board 0 pulse(0 {vdd} {tstart} 0.5n 0.5n {tper/2 - 0.5n} {tper})
RCLK clk_board CLK 50
VRST rst_board 0 pwl(0 0 {tstart - 20n} 0 {tstart - 19.5n} {vdd})
RRST rst_board RST_N 200
* TEST rises like RST_N, 20 ns before the rising edge that ends clock 57, so the words of
* clocks 57 to 64 are the raw bits and those of clocks 17 to 56 the combined words.
.param ttest = 'tstart + 57*tper - 20n'
VTEST test_board 0 pwl(0 0 {ttest} 0 {ttest + 0.5n} {vdd})
RTEST test_board TEST 200

* INPUT
* Clocks 1 to 16 let the bias and both CMFB loops settle at vin = -0.25 V. vin then ramps
* to +0.25 V differential over the 48 judged clocks, 17 to 64.
.param tramp_start = 'tstart + 16*tper'
.param tramp_end = 'tstart + 64*tper'
VINP inp_board 0 pwl(0 0 {tramp} {vcm - 0.125} {tramp_start} {vcm - 0.125} {tramp_end} {vcm + 0.125})
VINN inn_board 0 pwl(0 0 {tramp} {vcm + 0.125} {tramp_start} {vcm + 0.125} {tramp_end} {vcm - 0.125})
RINP inp_board INP 1k
RINN inn_board INN 1k

* MODULATOR AND LOGIC
XCORE INP INN VREFP VREFN VCM IBIAS CLK V1 V2 VDD VSS mash_core
XLOGIC CLK RST_N TEST V1 V2 DOUT1 DOUT0 combiner_cosim

* SOLVER
* At reltol 1e-3 the stage-2 step errors moved by 0.015 points at most against 1e-4, and the
* fitted stage-2 gain by 0.0001, in half the CPU time. xtrtol undoes the trtol of 1 that
* ngspice forces for the combiner's XSPICE devices (doc/cpu_budget.md).
.option reltol=1e-3
.control
set xtrtol=7
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(INP) v(INN) v(XCORE.Y1P) v(XCORE.Y1N) v(XCORE.Y2P) v(XCORE.Y2N) v(V1) v(V2)
+ v(DOUT1) v(DOUT0) v(RST_N) v(TEST)
+ v(XCORE.XI1.GP) v(XCORE.XI1.GN) v(XCORE.XI2.GP) v(XCORE.XI2.GN)
+ v(XCORE.P1D) v(XCORE.P2D) v(XCORE.DP1) v(XCORE.DN1) v(XCORE.DP2) v(XCORE.DN2)
let tstop = tfirst + ncycles*tperiod
tran 0.5n $&tstop 0 0.5n
let inp = v(INP)
let inn = v(INN)
let y1p = v(XCORE.Y1P)
let y1n = v(XCORE.Y1N)
let y2p = v(XCORE.Y2P)
let y2n = v(XCORE.Y2N)
let v1 = v(V1)
let v2 = v(V2)
let dout1 = v(DOUT1)
let dout0 = v(DOUT0)
let rst_n = v(RST_N)
let test = v(TEST)

* VIRTUAL GROUNDS AND RAW DECISIONS
* Each integrator's common modes are judged against their settled levels at every time point
* of the judged clocks, and each comparator's delay from its clock to DP or DN.
let g1p = v(XCORE.XI1.GP)
let g1n = v(XCORE.XI1.GN)
let g2p = v(XCORE.XI2.GP)
let g2n = v(XCORE.XI2.GN)
let p1d = v(XCORE.P1D)
let p2d = v(XCORE.P2D)
let dp1 = v(XCORE.DP1)
let dn1 = v(XCORE.DN1)
let dp2 = v(XCORE.DP2)
let dn2 = v(XCORE.DN2)
wrdata top_seq.dat inp inn y1p y1n y2p y2n v1 v2 dout1 dout0 rst_n test
+ g1p g1n g2p g2n p1d p2d dp1 dn1 dp2 dn2

* TIME POINTS, ITERATIONS AND CPU
rusage all
.endc
.csparam tfirst = {tstart}
.csparam tperiod = {tper}
.csparam ncycles = {nclocks}
.end
