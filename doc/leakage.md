# E1 leakage from a TEST-mode capture

With TEST asserted, the combiner puts the raw comparator bits {V1, V2} on DOUT[1:0] in
place of (V + 3)/2, at the latency of the combined words. A tester captures that stream,
and measure/leakage.py estimates from it how much of the first stage's quantization error
E1 the cancellation leaves in the output.

In the ideal 1-1 MASH, in units of Vref,

```
V1 = z^-1 U + (1 - z^-1) E1
V2 = -g E1 + (1 - z^-1) E2          with g = 1
V  = V1 + (1 - z^-1) V2 = z^-1 U + (1 - g)(1 - z^-1) E1 + (1 - z^-1)^2 E2
```

so an E1 gain g off unity leaves first-order shaped E1 in V. The gain that stage 2 gives E1
is a1 Cs2/Cf2, which top_seq fits on transistors as stage2_gain.

## TEST mode on transistors

top_seq asserts TEST 20 ns before the rising edge that ends clock 57, through 200 ohm and a
0.5 ns edge like RST_N. The words of clocks 17 to 56 are then combined words and those of
clocks 57 to 64 raw bits. measure/topseq.py reads TEST at each word's registering edge, and
checks a raw word against DOUT1 = v1[n] and DOUT0 = v2[n] at the latency of the combined
words (test_word_errors), and a combined word as before (dout_errors, now over the
normal-mode clocks only). A mode with no judged word, or raw words whose v1 and v2 never
differ (so that swapped bits could not show), prints nan.

`signoff sim signoff/biome_cascade.toml top_seq --corner tt --samples 0` with integ1 extracted
and the other blocks as schematics gave the figures below, against those of the clean-clone
CI run named in the README, which had TEST low throughout. The run took 1264 s of ngspice
analysis time. No other corner was run with TEST.

| Figure | Limit | TEST for clocks 57 to 64 | TEST low |
|---|---|---|---|
| decision_errors | 0 | 0 | 0 |
| stage2_error_pct | 2 | 1.371 | 1.371 |
| stage2_gain | 0.98 to 1.02 | 0.9974 | 0.9974 |
| dout_errors (clocks 18 to 56, and 18 to 64 before) | 0 | 0 | 0 |
| test_word_errors (clocks 57 to 64) | | 0 | |
| cm1_settle_mv | 10 | 0.567 | 0.565 |
| cm2_settle_mv | 10 | 0.761 | 0.757 |
| cm1_vcm_mv | 20 | 13.78 | 13.79 |
| cm2_vcm_mv | 20 | 11.76 | 11.75 |

In the TEST clocks v1 and v2 differ in 5 of the 8 words, so a swap of DOUT1 and DOUT0 would
have shown, and the raw word changes at each of the 7 clock steps, so would a slip of one clock.
TEST drives nothing analog (its load is the logic bridge and 2 fF), so the common-mode
figures' moves of up to 4 uV most likely come from the time steps that the new edge adds.
No row holds test_word_errors yet.

## Capture

```
# biome-cascade test capture
# clock_hz 16000000
# clocks 65536
1 0
0 1
...
```

The title line comes first. Header lines start with '#', and clock_hz and clocks must each be
given once. Other header lines are read as comments. Each data line holds DOUT[1] and DOUT[0]
(V1 and V2 of the same clock) as two digits 0 or 1 separated by one space, and there are
exactly `clocks` of them.

## Estimator

We write D = (1 - z^-1) V2 = -g (1 - z^-1) E1 + (1 - z^-1)^2 E2. Both V1 and D are windowed
(4-term Blackman-Harris) and taken to the frequency domain, and D is fitted as -g V1 by least
squares over the bins from 4 to 125 kHz. Bins where V1 has over 16 times the power of D hold
the input (or its distortion) and are left out together with the 4 bins on either side. The
fit is then repeated twice with each bin weighted by the inverse of the smoothed residual
spectrum (17 bins wide), because E2 is tonal and its tones would otherwise dominate.

| Result | Field | CLI line | Definition |
|---|---|---|---|
| E1 leakage coefficient | coefficient | leak_coefficient | 1 - g, the factor of (1 - z^-1) E1 left in V |
| gain error | gain_error | gain_error | g - 1, the error in the E1 gain of V2 |
| in-band leakage | leak_dbfs | leak_dbfs | power of (1 - g)(1 - z^-1) E1 from 0 to 125 kHz, against a full-scale sine (0.5 Vref^2) |

The leaked term is taken as (1/g - 1) D in band, since D there is nearly all E1. The
coefficient that cancels E1 in V1 + c D is c = 1/g.

We fit D on V1, and not V1 on D, because outside the input's bins V1 is (1 - z^-1) E1 with
nothing added, so the regressor carries no E2. Fitting V1 on D, which is the same as
minimising the in-band power of V1 + c D, would put (1 - z^-1)^2 E2 in the regressor. That
pulls c towards zero by a factor 1/(1 + P2/(g^2 P1)), where P1 and P2 are the in-band powers
of the E1 and E2 terms of D, about 0.15% for white errors of equal size at OSR 64. The input
bins must be left out in either fit, because the input dominates V1 in band.

### Assumptions

- V1 and V2 on one line come from the same clock, as the combiner pairs them.
- V1 carries E1 through 1 - z^-1 exactly. A first integrator that leaks (OTA1's finite gain
  moves the NTF1 zero off z = 1) leaves unshaped E1 in V, which this model does not describe
  and which was not checked against the estimator.
- g does not change across the band.
- E2 is uncorrelated with E1 in band, apart from the tones that the weighting handles.
- The input keeps the modulator busy. An idle or DC input leaves too little E1 in band, and
  such a capture is refused.
- Input-referred noise enters V1 with the input. Being white, it lands in the fitted bins,
  where it reads as part of E1 and pulls g down. At the specification's noise estimate
  (5.2e-9 Vref^2 in band, against about 2e-6 Vref^2 of (1 - z^-1) E1 at -6 dBFS) the
  coefficient reads about 0.3% high. One run of a copy of the generator's modulator with
  white noise of that level added to its input, not kept as a test, read 0.48% high on
  average over 8 records (standard deviation 0.34%). Because the bias is upwards, leak_dbfs
  reads high where g is below 1 and low where it is above 1.

### Record length

The band must hold at least 128 bins, so a capture needs at least 16384 clocks (a bin
width of 976.6 Hz at 16 MS/s). The main lobe of the window takes 4 bins next to DC and next
to every input bin, and the weights are smoothed over 17 bins. Shorter captures are refused.

### Accuracy

The figures below come from captures of the test generator (tests/cases/leakage_stream.py)
run through estimate_from_bits: seeds 0 to 5, sines of -9, -6 and -3 dBFS near 10 kHz, and
leak coefficients of -5%, -1.5%, 0, 1% and 3%, 90 captures at each length. No capture was
refused.

| Clocks | Mean error of the coefficient | Standard deviation | Largest error | leak_dbfs at g = 1, largest |
|---|---|---|---|---|
| 65536 | -0.011% | 0.160% | 0.625% | -105.8 dBFS |
| 16384 | 0.021% | 0.414% | 1.19% | -96.8 dBFS |

At -6 dBFS the in-band (1 - z^-1) E1 of these captures is -55 to -53 dBFS (seeds 0 to 5),
so the stretch row's -80 dBFS corresponds to a coefficient of 4.4 to 5.6%, and the 2% that
stage2_gain allows to -89 to -87 dBFS.

## Refused captures

estimate() raises CaptureError, and the CLI prints the reason and exits with 1, for:
- a missing title line, a missing or repeated clock_hz or clocks line, or a value that is
  not a number (clocks must be a positive whole number)
- a clock rate other than 16 MHz
- fewer data lines than `clocks` (truncated, also when the file stops inside a line) or more
- a data line that is not two bits separated by one space, or a record of one column
- V1 or V2 constant over the whole record
- fewer than 16384 clocks
- bins holding over half of D's in-band power marked as input, which is what swapped
  columns give
- more than 5% of D's in-band power left after the fit, which is what an idle or DC input,
  or a V2 that does not belong to V1, gives

## Tests

tests/test_leakage.py writes captures of 65536 clocks from the generator at test time
(seed 1, a -6 dBFS sine) and requires the coefficient within 0.5% of the leakage set in the
generator, for +3%, -1.5%, -3% and +1.5%, and leak_dbfs within 0.5 dB of the generator's own
figure for that coefficient. The small bad captures are in tests/cases/leakage/.

The model bench runs its TEST-mode capture through the estimator at every corner and sample
(leak_dbfs, the leakage_stretch row). In the clean-clone CI run at 86bc55f it read -126.7,
-101.5 and -114.1 dBFS at tt, ss_cold and ff_hot, and -95.5 to -143.3 dBFS over the 30 samples
at ss_cold. Those figures lie below the noise bias described above, so they say that the
leakage is small, not how small. With the third Cf2 unit of
tests/faults/integ2_third_cf2_unit.patch the model's capture read -62.2 dBFS at tt.
