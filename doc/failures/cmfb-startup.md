# Output common modes settle long after clock 8

top_seq now prints the start-up of both SC CMFB loops. The output common mode of each
integrator is read 1 ns before the end of each phase. Its settled value at that phase end is
the mean over clocks 49 to 64, and from clock 8 on it must stay within 10 mV of that value
(cm1_startup, cm2_startup). The settled value must lie within 20 mV of VCM (cm1_level,
cm2_level). Runs by `signoff sim signoff/biome_cascade.toml top_seq --corner CORNER`, on the
schematic:

| Corner | cm1_settle_mv | cm2_settle_mv | cm1_vcm_mv | cm2_vcm_mv |
|---|---|---|---|---|
| tt | 123.9 | 277.2 | 9.1 | 8.4 |
| ss_cold | 138.9 | 242.8 | 7.6 | 11.8 |
| ff_hot | 139.9 | 275.3 | 31.2 | 31.5 |
| limit | 10 | 10 | 20 | 20 |

At ss_cold both common modes sit near 0.90 V for the first clocks. integ2's then falls to
0.32 V at the end of p1 of clock 11 and integ1's to 0.50 V by clock 14, and both come
within 3 mV of their settled values (about 0.56 V) near clock 25.

Cause: the CMFB sense capacitors are small against the sink gates that they drive (Design
review of the BIOME-CASCADE plan, Review of the first cut, F4), so each clock corrects only
a few percent of the common-mode error. At ff_hot
the settled common modes also sit 31 mV above VCM.

Fix: the second cut of the OTA and its CMFB (doc/design_notes.md). A short device on CMC
carries about a fifth of each sink, so the 100 fF sense capacitors see about 120 fF of gate,
Cs is twice Cc, and the CMFB switches are wide enough to recharge Cs within a phase at
ss_cold. The bias replica is half an OTA unit with an input device at VCM, so that CMC
settles within a few mV of VBN, and the VBNC branch runs at 25 uA, so that the cascode
gates charge within the supply ramp. The minimum-size CMFB switches of the first cut had
been a second cause: near VCM at ss_cold they left Cs short of its reference after each
phase, and the common-mode error fell by only a fifth a clock.

With that design, `signoff sim signoff/biome_cascade.toml top_seq --corner ss_cold,ff_hot`
on the schematic gave cm1_settle_mv 0.39 and 1.77, cm2_settle_mv 0.59 and 0.79,
cm1_vcm_mv 9.1 and 21.8, and cm2_vcm_mv 7.8 and 26.9 (ss_cold, ff_hot). The ff_hot level
misses came from the first VCMO, which rose by a sixth of the supply above 1.08 V. VCMO now
rises by a sixteenth, 16 mV at 1.32 V.

On the final design, with integ1 extracted, the clean-clone run of .ci/run named in the
README gave:

| Corner | cm1_settle_mv | cm2_settle_mv | cm1_vcm_mv | cm2_vcm_mv |
|---|---|---|---|---|
| tt | 0.56 | 0.76 | 13.8 | 11.8 |
| ss_cold | 0.77 | 0.72 | 1.1 | 7.5 |
| ff_hot | 1.36 | 0.99 | 26.1 | 26.5 |
| limit | 10 | 10 | 20 | 20 |

Start-up is met everywhere. The level misses at ff_hot by about 6 mV: 16 mV of it is VCMO,
there by design, and about 10 mV is the CMFB's own offset at that corner. Without VCMO,
ota1_gain over +/-0.3 V at ff_hot fell to 54.2 dB on the schematic (integ1_gain with the
14-clock hold), against the 55 dB row of the specification, so we keep VCMO and list
cm1_level and cm2_level at ff_hot as unmet. A VCMO that tracks the NMOS saturation voltage
rather than the supply, or a CMFB with less offset, would serve both rows.
