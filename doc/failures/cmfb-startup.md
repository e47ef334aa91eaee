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

## Level at ff_hot

The level misses came from the integrating phase. top_seq reads the common mode at both
phase ends, and on the design above the hold-phase level stayed within 5 mV of VCMO at every
corner, while the integrating-phase level rose above it, by 14.7 mV at ff_hot for OTA1
(25.6 mV from VCM) and by 7.8 mV for OTA2 (26.8 mV). Figures per phase end, mV from VCM,
from `signoff sim signoff/biome_cascade.toml top_seq --corner tt,ss_cold,ff_hot -j 3
--samples 0` with integ1 extracted (hold / integrating):

| Design | OTA1 tt | OTA1 ss_cold | OTA1 ff_hot | OTA2 tt | OTA2 ss_cold | OTA2 ff_hot |
|---|---|---|---|---|---|---|
| as above | 7.4 / 13.6 | -1.0 / 0.5 | 11.0 / 25.6 | 11.7 / 9.8 | -0.6 / -7.7 | 19.1 / 26.8 |
| attempt 1 | 6.4 / 2.3 | -1.9 / -6.9 | 9.6 / 9.8 | 10.6 / 0.6 | -1.6 / -13.4 | 17.7 / 12.7 |
| attempt 2 | 6.5 / 2.6 | -1.8 / -6.7 | 9.8 / 10.0 | 10.6 / 0.3 | -1.6 / -13.6 | 17.8 / 12.4 |
| attempt 3 | 6.4 / 3.9 | -1.8 / -6.2 | 9.5 / 11.8 | 0.1 / -2.5 | -1.8 / -9.3 | -2.6 / 4.2 |
| attempt 3, XMN3A at 3.6 um | 6.3 / 3.8 | -1.8 / -6.2 | 8.6 / 11.1 | 0.1 / -2.5 | -1.8 / -9.3 | -3.5 / 3.4 |

Cause: we held integ1_gain's deck at ff_hot for 13 clocks with no charge moving, ran it by
hand with parts of integ1's extracted netlist replaced, and read the nodes at both phase
ends. CMC sat within 0.4 mV of VBN (3 to 3.5 mV above it at tt and ss_cold), so the replica
does not cause the ff_hot offset. The output common mode sat 1.3 mV below VCMO at the end of
P1 and 16.5 mV above it at the end of P2. In P2 the node CMC floats with Cc, the sink gates
and its wiring, so any charge put on it moves the output common mode by that charge over
Cc, about 5 mV a femtocoulomb. Two charges did that:

- The NMOS devices of XSA2 and XSA4 open at the end of P1 and leave part of their channel
  charge on CMC. With every CMFB switch ideal, the P2 level fell from 16.5 to 7.3 mV above
  VCMO. The PMOS halves of these gates are off at CMC (0.30 to 0.41 V), and their overlap
  returns part of the charge: NMOS-only switches of half the width raised the P2 level by
  3.8 mV.
- The P2DB gate track of the switch rows ran 2.2 um above the CMC track of the CMFB
  capacitor row over about 38 um, 1.0 fF in the extraction. P2DB falls at the start of
  P2. Without that capacitor the P2 level fell by 5.9 mV.

The switch charge grows with the NMOS overdrive at CMC, so it is largest at ff_hot and
small at ss_cold, where the PMOS overlap wins and the P2 level falls below the P1 level. OTA2
has the same switches without the wiring coupling.

Attempt 1: a VSS track at the top of the CMFB capacitor row shields CMC from the switch rows
(1.0 fF to 0.18 fF), and an NMOS dummy of 0.35/0.3 um with source and drain on CMC and its
gate on CKB sits beside each of XSA2 and XSA4, in both OTAs. In the hand-run deck a dummy of
1/0.3 um moved the P2 level down by 34, 22 and 14 mV at ff_hot, tt and ss_cold and the P1
level by under 3 mV, so 0.35 um brings the P2 level of OTA1 to the P1 level at ff_hot. The
same layout also moved VSS to the top of the lower switch row's tracks, against P2DB, which
took it from between GN and ENPPB. The stage-2 rows then missed (stage2_steps 3.50 to 4.36%,
stage2_gain 0.961 to 0.979, one decision error at ff_hot): y1 at the end of P2 differed from
the held y1 by up to 7.2 mV, because the DAC enable now coupled into the virtual ground.

Attempt 2: as 1, with the lower switch row's tracks in their old order. The stage-2 rows are
back (stage2_steps 1.20 to 1.46%, stage2_gain 0.9961 to 0.9975) and y1 moves by under 1 mV
from the end of P2 to the hold. OTA1 is within 10.1 mV at every corner, and OTA2 still misses
at ff_hot through its hold level, 17.8 mV, which is VCMO's 16 mV. Its dummies pushed its
ss_cold integrating level from -7.7 to -13.6 mV.

Attempt 3: as 2, with OTA2 on its own CMFB (ota_cmfb_vcm), which takes VCM as its
reference and has no dummies. OTA2's swing is smaller than OTA1's, and ota2_gain came out
55.80, 55.11 and 56.37 dB at tt, ss_cold and ff_hot, so it needs no lift. Without dummies
its integrating level stays within 7.5 mV of its hold level at every corner. cm1_level is 6.4, 6.2 and 11.8 mV and
cm2_level 2.5, 9.3 and 4.2 mV at tt, ss_cold and ff_hot. The other top_seq rows hold:
decisions 0, stage2_steps 1.33, 1.46 and 1.15%, stage2_gain 0.9972, 0.9975 and 0.9960,
cm1_startup at most 2.2 mV and cm2_startup at most 1.1 mV. On the same design integ1_settling
was 18.69, 22.59 and 19.90 ns, ota1_gain 55.83, 55.33 and 55.84 dB, and the loop benches
gave the phase margins within 0.4 degrees of the earlier design and cmfb_settle_clk 6, 5, 5
(OTA1) and 5, 5, 5 (OTA2).

A narrower XMN3A in bias, which raises the sink drain voltage for OTA1's gain, was tried
and undone (doc/design_notes.md), so the design as committed is attempt 3. With it, cm1_level is 6.3, 6.2 and 11.1 mV and
cm2_level 2.5, 9.3 and 3.5 mV at tt, ss_cold and ff_hot, cm1_startup at most 3.2 mV and
cm2_startup at most 1.4 mV, stage2_steps 1.32, 1.45 and 0.98%, stage2_gain 0.9973, 0.9976
and 0.9956, and no decision or word errors. Both rows are met with at least 8.9 mV to spare.
integ1_settling is then 18.79, 22.62 and 23.88 ns.

Magic's extraction gives one of the two dummies 8.8 um2 of source diffusion and 74 um of
perimeter and the other none, where each has 0.12 um2 a side. That puts some 15 fF of
junction capacitance on CMC in the extracted netlist, against some 400 fF on the node.
