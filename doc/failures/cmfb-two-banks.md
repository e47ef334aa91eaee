# Two CMFB banks raised the common-mode excursions

We tried two banks of Cs in place of one, so that one bank was always across the outputs.
Bank A sat across OUT and CMC while CKA was high and bank B while CKB was high, each taking
VCMO - VBN (VCM for OTA2) in the other phase. Cc and each bank were one 50 fF unit, the
switches on CMC and VBN were NMOS only at 1/0.3 um, and the charge dummies were removed.

On the schematic at tt, `signoff sim signoff/biome_cascade.toml integ1_loop integ2_loop
--corner tt` gave cmfb_settle_clk 3 for both loops (a quarter of the error left each clock)
and integ1_pm_dm 68.2 degrees. The buffered-comparator copy of top_seq at tt gave:

| Figure | Single bank, 100 fF units | Two banks |
|---|---|---|
| y1 at comp1's decision edge, fraction of the held value | 0.870 | 0.941 |
| hold and integrating levels of integ1's output common mode, from VCM | 8.5 and -2.5 mV | 10 and 11 mV |
| cm1_out_excursion_mv | 23.2 | 31.0 |
| cm1_vg_excursion_mv | 34.9 | 40.0 |
| cm1_vcm_mv | 8.7 | 10.8 |

Cause: the two phases sat at the same level, as intended, but every phase edge now opened
one bank's switches on the outputs and on CMC and closed the other's. The output common mode
rose by 9 mV as P2 ended and fell by 11 mV at the start of P2 even at the smallest y1 steps
(3 mV before), on top of the step-dependent dip of the integrating phase (failure note "integ1's common
mode dips at the start of the integrating phase"). The split between the switch charge and the CMC gap between the
two edges was not measured.

Fix: we kept one bank, at 50 fF units (failure note "Smaller CMFB capacitors: start-up and
phase levels"). The layout for two banks had
been drawn and passed DRC and LVS at 28,363 um2. It is not kept.
