top_dc64_default_xtrtol: top_dc cut to 64 clocks, at the project solver options with xtrtol
.include ../benches/bench_common.inc
.include ../benches/combiner_cosim.inc
.include ../cells/mash_core.spice

* CLOCK, RESET AND TEST
* RST_N is released 20 ns before clock 1, after the supply and references have ramped.
.param nclocks = 64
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

.control
set xtrtol=7
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(DOUT1) v(DOUT0) v(RST_N) v(V1) v(V2) i(VSUP)
let tstop = tfirst + ncycles*tperiod
tran 1n $&tstop 0 1n
let dout1 = v(DOUT1)
let dout0 = v(DOUT0)
let rst_n = v(RST_N)
let isupply = i(VSUP)
let v1 = v(V1)
let v2 = v(V2)
wrdata top_dc64.dat dout1 dout0 rst_n isupply v1 v2
rusage all

.endc
.csparam tfirst = {tstart}
.csparam tperiod = {tper}
.csparam ncycles = {nclocks}
.end
