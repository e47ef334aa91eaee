integ1_gain: OTA1 gain from the held virtual-ground error inside the first integrator
.include bench_common.inc

* CLOCK
* CLK is high through the ramps, so Cs1 samples while the references come up and
* y1 starts from zero.
VCLK clk_board 0 pulse({vdd} 0 {tstart - tper/2} 0.5n 0.5n {tper/2 - 0.5n} {tper})
RCLK clk_board CLK 50

* INPUT
* Clocks 1 to 14 hold vin = +0.5 V against v1 = +1, so no charge moves while the CMFB
* settles (within six clocks). The hold is kept short because OTA1's offset walks y1 off
* centre by a1 Vos a clock, which would push one end of the swing past the +/-0.3 V that
* y1 reaches in the modulator. Clock 15 takes vin = +0.25 V (y1 to -0.1 V), clock 16
* vin = 0 (y1 to -0.3 V).
.param tclk2 = 'tstart + 13*tper + 47n'
.param tclk3 = 'tstart + 14*tper + 47n'
VINP inp_src 0 pwl(0 0 {tramp} {vcm + 0.25} {tclk2} {vcm + 0.25} {tclk2 + 1n} {vcm + 0.125}
+ {tclk3} {vcm + 0.125} {tclk3 + 1n} {vcm})
VINN inn_src 0 pwl(0 0 {tramp} {vcm - 0.25} {tclk2} {vcm - 0.25} {tclk2 + 1n} {vcm - 0.125}
+ {tclk3} {vcm - 0.125} {tclk3 + 1n} {vcm})
RINP inp_src INP 1k
RINN inn_src INN 1k

* DECISIONS
* From clock 17 on, v1 runs -1, -1, -1, +1, +1, +1, so the held y1 visits
* -0.1, +0.1, +0.3, +0.1, -0.1 and -0.3 V. Each change lands 3 ns into P1.
.param tpat = 'tstart + 16*tper + 3n'
VV1 v1_src 0 pulse({vdd} 0 {tpat} 0.2n 0.2n {3*tper - 0.2n} {6*tper})
VV1B v1b_src 0 pulse(0 {vdd} {tpat} 0.2n 0.2n {3*tper - 0.2n} {6*tper})
RV1 v1_src V1 200
RV1B v1b_src V1B 200
VV2 v2_src 0 pulse(0 {vdd} {tstart} 0.2n 0.2n {tper - 0.2n} {2*tper})
VV2B v2b_src 0 pulse({vdd} 0 {tstart} 0.2n 0.2n {tper - 0.2n} {2*tper})
RV2 v2_src V2 200
RV2B v2b_src V2B 200

* DEVICE UNDER TEST AND ITS LOADS
XCLK CLK P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS clkgen
XBIAS IBIAS VCM VBT VBP VBPC VBNC VBN VDD VSS bias
XDUT INP INN Y1P Y1N V1 V1B VREFP VREFN VCM P1 P1B P1D P1DB P2 P2B P2D P2DB
+ VBT VBP VBPC VBNC VBN VDD VSS integ1
XCMP Y1P Y1N P1D Q QB DP1 DN1 VDD VSS comp
XI2 Y1P Y1N DP1 DN1 V2 V2B Y2P Y2N VREFP VREFN VCM P1 P1B P1D P1DB P2 P2B P2D P2DB
+ VBT VBP VBPC VBNC VBN VDD VSS integ2
CWY1P Y1P VSS 30f   ; estimated route to integ2 and comp1, as in mash_core
CWY1N Y1N VSS 30f

* The held levels move by under 0.02 mV from reltol 1e-4, at half the CPU time.
.option reltol=1e-3
.csparam tfirst = {tstart}
.csparam tperiod = {tper}
.control
set num_threads=1
save v(Y1P) v(Y1N) v(xdut.GP) v(xdut.GN)
let tstop = tfirst + 23*tperiod + 32n
tran 0.1n $&tstop 0 0.5n
let ydiff = v(Y1P) - v(Y1N)
let ediff = v(xdut.GP) - v(xdut.GN)

* HELD ERROR AT THE END OF P1
* Clocks 18 to 23 hold y1 = -0.1, +0.1, +0.3, +0.1, -0.1, -0.3 V.
let y = vector(6)
let e = vector(6)
let k = 0
while k < 6
  let tsample = tfirst + (17 + k)*tperiod + 30n
  let yk = 99
  let ek = 99
  meas tran yk find ydiff at=$&tsample
  meas tran ek find ediff at=$&tsample
  if yk = 99 | ek = 99
    echo "gain_db = failed: no sample at clock end"
    quit 1
  end
  let y[k] = yk
  let e[k] = ek
  let k = k + 1
end

* GAIN OVER +/-0.1 V AND +/-0.3 V
* A held level far off its charge equation means the DAC or the OTA did not move y1, and the
* gain taken from it would mean nothing.
let y_swing01_mv = 500*(y[1] + y[3] - y[0] - y[4])
let y_swing03_mv = 1000*(y[2] - y[5])
echo "y_swing01_mv = $&y_swing01_mv"
echo "y_swing03_mv = $&y_swing03_mv"
if y_swing01_mv < 100 | y_swing03_mv < 300
  echo "gain_db = failed: y1 did not reach its held levels"
  quit 1
end
let gain_01 = (y[1] + y[3] - y[0] - y[4]) / (e[1] + e[3] - e[0] - e[4])
let gain_03 = (y[2] - y[5]) / (e[2] - e[5])
if gain_01 <= 0 | gain_03 <= 0
  echo "gain_db = failed: held error has the wrong sign"
  quit 1
end
let gain_01_db = 20*log10(gain_01)
let gain_03_db = 20*log10(gain_03)
let gain_db = gain_01_db
if gain_03_db < gain_01_db
  let gain_db = gain_03_db
end

* INPUT-REFERRED OFFSET
* The held error is offset + y1/A, taken at y1 = 0 between the +/-0.1 V levels.
let e_mid = (e[0] + e[1] + e[3] + e[4])/4
let y_mid = (y[0] + y[1] + y[3] + y[4])/4
let ota1_offset_mv = 1000*(e_mid - y_mid/gain_01)

echo "gain_01_db = $&gain_01_db"
echo "gain_03_db = $&gain_03_db"
echo "gain_db = $&gain_db"
echo "ota1_offset_mv = $&ota1_offset_mv"
.endc
.end
