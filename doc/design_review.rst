Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it and worked
only from the requirements and the plan, by reading, arithmetic and small behavioural
models. A second reading of the plan later added case C1. The first cut was then read as
a design review against runs of its benches at the locked corners and at crossings (cases
F1 to F7), and the second cut of the OTA, its CMFB and bias, and the stage-2 scaling were
each given to a reviewer who saw only the specification, the plan and the change (cases
D1 to D6 and E1 onwards). The RC delays of the clock generator (cases G1 to G5) and the
charge fix of the CMFB with its bias change (cases H1 onwards) went the same way, each
reviewer running its own ngspice decks on the kit. The specification once built was read
again as a design review, against runs of the landed benches (cases J1 to J6), and the
comparator's kickback neutraliser (cases K1 to K8) and the cancellation of the y1 kick in
mash_core (cases L1 to L4) were each given to a reviewer who saw only the specification, the
plan and the change, as was a return of comp1's reset kick that was not kept (case M1, its
findings in the failure note that M1 names). Each case below was checked
against the plan, and the plan or the design was fixed where the case held. No limit was
eased. The last column names the bench, row or test that covers the case in this
repository, and says plainly where that part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Largest integrator step at ss, -40 C or at 85 C with cap_wcs. The 1.0 V
       differential bottom-plate step kicks y1 about 0.4 V the wrong way, so the output
       travels 0.8 V. At gm = 0.35 mS settling takes 26 to 28 ns.
     - Blocks integ1_settling
     - OTA1 tail of 80 uA for gm of at least 0.45 mS hot with cap_wcs, slew budgeted
       with the kick, 18 ns aimed for at the locked corners. The first cut still took
       28 ns at ss_cold, so the tail went to 120 uA and the reference and virtual-ground
       switches were doubled (doc/failures/integ1-settling.md).
     - integ1_settle prints kick_mv, slew_ns and settle_ns at every corner. The hot
       crossings with cap_wcs gave 16.3 to 20.0 ns on the schematic (doc/crossings.md).
   * - R2
     - Folded cascode with every device at L = 0.5 um gives 46 to 52 dB at tt, under
       the 55 dB row.
     - Blocks ota1_gain
     - Sinks at L = 4 um, NMOS cascodes at 3 um, input pair at 1 um and PMOS cascodes
       at 0.5 um. The folding sources went to 1 um, not 2 um, to keep the folding pole
       2.1 to 2.6 times above the hold crossover (estimated with OTA1 at two units, not
       repeated at three). integ1_gain gives 57.8, 55.4 and
       61.5 dB at tt, ss_cold and ff_hot on the schematic, short of the 60 dB aimed for
       at tt.
     - integ1_gain at every corner, with gain_03_db at +/-0.3 V printed too.
   * - R3
     - Phase margin judged only in the integrating network. The hold network has beta
       about 0.93 and a light load, so its crossover is 5 to 6 times higher.
     - Blocks the phase-margin rows
     - The loop benches report the lower margin of the two networks.
     - integ1_loop and integ2_loop at every corner.
   * - R4
     - Loop decks with frozen switches leave the virtual grounds and the CMFB node with
       no DC path, so the .op can rest on leakage with an output at a rail.
     - Blocks the phase-margin rows
     - 1 GOhm across each Ci, and 1 GOhm to a source at the settled voltage across each
       CMFB capacitor, during the transient. For the .op and .ac they are lowered to
       10 MOhm, because at 85 C the switch junctions leak 20 to 100 pA, which across
       1 GOhm moved the common mode 10 to 14 mV. Every RC corner stays two decades below
       the crossover.
     - The loop decks print vcm_op_err_mv and fail when an .op common mode is more than
       10 mV from the transient of the same network.
   * - R5
     - At half-scale DC stage 1 falls into a period-4 pattern, so the DC mean cannot see
       stage 2. A swapped comp2 drive leaves stage 2 dead while dc_mean and power pass.
     - Whole-circuit rows blind to the technique
     - Project rows from a 48-clock run with a slow input ramp.
     - top_seq rows decisions, stage2_steps and stage2_gain at every corner, and the
       stage-2 block bench integ2_stage, whose Cs2/Cf2 row the planted fault
       swap_cf2_drive (integ2's Cf2 gating reads V2B for V2) must fail. A top_dc run at tt
       on a copy with V2 and V2B swapped at integ2's instance in mash_core still gave a
       mean error of 0% of full scale, which confirms the case.
   * - R6
     - The SNDR budget used 1.2e-9 for the E2 term (it is 6.0e-9), named the wrong
       ratio for first-order E1 leakage, and the model had no thermal noise.
     - Costs margin, misleads the model
     - Budget corrected in the plan. The model takes a1 Cs2/Cf2 and seeded white noise.
     - tests/test_model.py: the ideal model gives 73.65 dB at -6 dBFS, a 2% error in
       cs2_gain costs 1.28 dB without noise and the same error in cd2_gain 0.35 dB. With the
       budgeted noise on, the 2% cs2_gain error costs nothing that one record shows, and
       that case stays in as a listed miss (doc/model.md). The noise is sized by
       benches/model_noise.sp and kT/C and stated as an estimate.
   * - R7
     - top_dc at 350 transistors reaches the 30-minute run limit above about 480
       points a clock.
     - Can void four rows by time-out
     - top_dc runs at reltol 1e-3 and gets 90 minutes, since a point costs about
       60 us a transistor here, not 25. Faults aim at top_seq, never at top_dc.
     - The timing runs in doc/cpu_budget.md.
   * - R8
     - A model fed from comp_resolve under mismatch cannot run whenever a sample's offset
       exceeds 5 mV.
     - Blocks sndr_mismatch
     - The model takes no comparator figure. comp_resolve stays at the corners.
     - The model bench at ss_cold with 30 samples printed sndr_db in every sample, 70.33 to
       71.65 dB (`signoff sim signoff/biome_cascade.toml model --corner ss_cold --samples 30`).
   * - R9
     - The negedge v1 register of the combiner left without reset gives X on the first
       output word.
     - Fails logic_reset
     - Every register of rtl/combiner.sv is reset.
     - tests/test_combiner.py runs the reset check in Icarus, and logic_tb checks every
       word during and after five resets with the model's V1 and V2 (logic_reset,
       doc/logic.md).
   * - C1
     - No transistor run checks that the combiner uses V2 correctly. With comp2's
       complement reaching the combiner the output is V1 - (1 - z^-1) V2, which leaves
       2 (1 - z^-1) E1 in band (about 39 dB) while the DC mean and top_seq's stage rows
       still pass.
     - Hides a loss of 20 dB
     - top_seq runs the combiner through d_cosim and checks every word against the
       decisions it has already checked against y1 and y2.
     - top_seq row combined_words at every corner, and the planted logic fault
       combiner_v2_complement, which must fail it.
   * - F1
     - OTA headroom at 1.08 V. The first cut's gain over +/-0.3 V fell to 43.1 dB at ss,
       85 C, 1.08 V and 44.5 dB at ff there, because its PMOS cascode had 0.13 V across at
       an output of 0.70 V. The stage2_steps miss at ss_cold was the same cliff in OTA2.
     - Blocked ota1_gain at the hot low-supply crossings and cost stage2_steps
     - Second cut of the OTA (doc/design_notes.md): folding sources about 0.2 V from VDD,
       wide PMOS cascodes, a weak-inversion input pair, an output common-mode reference
       VCMO that gives the NMOS side 16 mV more at 1.32 V, and a2 = 0.25 for stage 2. The
       locked corners are met over both ranges. At 85 C and 1.08 V the gain is still
       about 50 dB over +/-0.3 V after three recorded attempts
       (doc/failures/ota-hot-headroom.md).
     - integ1_gain at every corner, the rows ota1_gain_hot_low_supply (listed unmet in
       signoff/pending), ota1_gain_mismatch and integ2_stage's ota2_gain, and
       stage2_steps in top_seq at every corner.
   * - F2
     - The gain row was taken over +/-0.1 V, where the integrator barely goes.
     - A row that passes while the integrator runs at 43 dB
     - gain_db is the lower of the +/-0.1 V and +/-0.3 V figures. The bench holds the input
       for 14 clocks, not 40, so that OTA1's offset does not walk y1 25 mV off centre
       before the held levels are taken.
     - integ1_gain, which fails a held level that is short of its charge equation or a
       gain of the wrong sign.
   * - F3
     - integ1_settle passed by construction when y1 did not move, and never ran the step
       from the edge of the range.
     - A check that could not fail
     - A missing band exit fails the run, a step under 80% of its charge equation fails
       the run, and a second step from y1 = -0.3 V at -6 dBFS is timed.
     - integ1_settle, and the rows integ1_step_edge and integ1_step_centre on the step
       sizes.
   * - F4
     - SC CMFB sense swamped: 50 fF against about 2.4 pF of sink gate on CMC, so the common
       mode settled near clock 20 and started at 0.90 V.
     - Start-up unjudged, headroom spent
     - A short device on CMC carries about a fifth of each sink (about 120 fF of gate in
       OTA1), Cc is 100 fF and Cs twice that, the CMFB switches are 2/0.3 um and 4/0.25 um,
       and the bias replica is half an OTA unit with an input device at VCM, so CMC sits
       within a few mV of VCM's image. The VBNC branch runs at 25 uA so that the cascode
       gates charge within the supply ramp.
     - integ1_loop and integ2_loop (cmfb_settle_clk, rows integ1_cmfb_settle and
       integ2_cmfb_settle), and top_seq's rows cm1_startup, cm2_startup, cm1_level and
       cm2_level at every corner.
   * - F5
     - The folding sources carried 35 uA a unit against a 40 uA tail, so one cascode
       branch cut off on a full slew.
     - Cost settling margin
     - Folding sources of about 40 uA on a 30 uA tail (38 uA before the mirror was made 5% wide), which keeps the
       ratio at 1.2 or more hot at 1.08 V.
     - integ1_settle at every corner and at the hot cap_wcs crossings (make crossings).
   * - F6
     - comp_resolve loaded DP and DN with about 10 fF, against about 45 fF in mash_core.
     - A row judged on a lighter load
     - DP and DN drive an sw_inv with its switch gate, the sw_refn gate and 15 fF of wire.
     - comp_resolve and its 30-sample row comp_resolve_mismatch.
   * - F7
     - CI took 66 minutes and top_dc about 27 to 41 CPU-minutes at ss_cold.
     - The landing time limit
     - set xtrtol=7 in both whole-modulator benches, top_dc at reltol 2e-3 with a 2 ns
       step, integ1_gain cut to 24 clocks, and the planted circuit fault aimed at the
       stage-2 block bench. The comparison with the default settings is in
       doc/cpu_budget.md. The chosen top_dc settings keep every v1 decision and the mean
       current, but v2 parts from the default run at clock 40 (ss_cold) and clock 28
       (ff_hot), which the default settings alone would need about 37 CPU-minutes to
       avoid.
     - doc/cpu_budget.md and the bench times that make signoff prints in the CI log.
   * - D1
     - Review of the second cut: OTA1 gain at 85 C and 1.08 V is 51 to 54 dB at every
       process corner.
     - Blocks the hot low-supply gain rows
     - As F1. Not met.
     - ota1_gain_hot_low_supply, listed unmet.
   * - D2
     - On the whole modulator the common mode took 11 to 15 clocks to settle, because VBNC
       drove about 13 pF of cascode gate from a 6 uA branch.
     - Blocks the start-up rows
     - VBNC branch at 25 uA.
     - top_seq rows cm1_startup and cm2_startup at every corner.
   * - D3
     - Replica mismatch: in 30 fixed-seed DC samples the output common mode spread with a
       sigma of 11 mV at ss_cold, and 2 of 30 fell outside 20 mV of VCM.
     - Costs margin
     - None yet. The replica is half an OTA unit, and a larger one costs about 20 uA a
       unit. The common-mode rows are judged at the corners only.
     - Not covered: no mismatch run of the start-up rows is built.
   * - D4
     - Supply current about 620 to 670 uA at tt, against the plan's 430 uA budget.
     - Costs margin on the 1.0 mW power row
     - The budget is replaced by the measured power.
     - The power row in top_dc at tt.
   * - D5
     - The folding-current ratio was 1.19 to 1.21 hot at 1.08 V.
     - Costs margin
     - Folding mirror 5% wider.
     - As F5.
   * - D6
     - Stale comments on unit counts and the CMFB divider.
     - Cosmetic
     - Corrected.
     - None needed.
   * - E1
     - Review of the stage-2 scaling and VCMO: at tt, 85 C, 1.08 V a full stage-2 step came
       out 2.2% of Cf2 Vref/Ci2 short in an integ2 transient made for the review, against 2%. The
       OTA2 input pair puts about 390 fF on each virtual ground, so beta2 is about 0.32.
     - A crossing, not a locked corner
     - None beyond F1. The notes and the ota2_gain row's derivation use the measured beta2.
     - top_seq at the locked corners. Not run at the crossing.
   * - E2
     - VCMO at a sixth of the supply put the output common mode 20 to 41 mV above VCM at
       1.2 and 1.32 V, past the 20 mV of the common-mode rows.
     - Blocks cm1_level and cm2_level
     - VCMO now rises by a sixteenth of the supply above 1.08 V, 16 mV at 1.32 V. With the
       CMFB's own offset the level is still 26 mV above VCM at ff_hot, so cm1_level and
       cm2_level are listed unmet there (doc/failures/cmfb-startup.md).
     - top_seq rows cm1_level and cm2_level at every corner.
   * - E3
     - The CMFB's Cs dips the held output to about 0.8 of its value when it connects at the
       start of the hold phase, so a 5 mV held value is about 4 mV at the comparator.
     - Costs margin on decisions
     - None. Cs at twice Cc is what settles the common mode by clock 8, and the sign is
       kept. top_seq reads the held values 20 ns into the phase.
     - top_seq row decisions at every corner.
   * - E4
     - Static supply current 672 uA at tt with the dividers.
     - Costs margin on the power row
     - None.
     - The power row in top_dc at tt.
   * - E5
     - The diff and the notes disagreed on the read time of top_seq, and the note said the
       next stage sees the dip.
     - Cosmetic
     - Corrected. Cs2 samples y1 at the end of P2, before OTA1's hold phase.
     - None needed.
   * - G1
     - clkgen with the RC delays found no operating point at ss, -40 C, 1.32 V with
       res_bcs, and in 5 of 60 mismatch seeds at ss_cold (every node NaN after gmin and
       source stepping). The bench then printed 0 for every figure. The inverter chains
       converged in all of those cases. From a supply ramp with the clock held low the
       cell starts and runs normally in the same cases.
     - Blocks every bench that holds clkgen, where it happens
     - Every configuration runs with rshunt=1e12 among its solver options. With it the
       failing corner and all 60 seeds at ss_cold converged, and clkgen_phases gave the
       same figures at the locked corners (doc/failures/clkgen-delays.md). The cause inside
       the models was not found.
     - clkgen_phases at tt, ss_cold and ff_hot, and every mismatch run in CI that holds
       clkgen (integ1_gain with 8 samples and the model with 30, at ss_cold). The corner
       ss_cold_hv_resbcs was added to the crossings.
   * - G2
     - Over a 40-point grid of MOS, resistor, temperature and supply corners the shortest
       lag was 0.386 ns (fs, res_bcs, -40 C, 1.32 V) and the shortest gap 0.960 ns (ff, same
       conditions), outside the design note's 12 corners. The spreads are 1.46 and 1.65 to 1,
       not 1.31 and 1.55, still inside 0.3 to 0.8 ns and 0.8 to 2 ns.
     - Costs margin
     - The corners ff_cold_hv_resbcs and fs_cold_hv_resbcs were added to the crossings. The
       old chains gave 0.819 to 1.887 ns and 0.333 to 0.760 ns at the same extremes.
     - The clock rows at the crossings (doc/crossings.md).
   * - G3
     - Local mismatch moves the lag by a sigma of 9.5 ps at fs and cold and 17 to 21 ps at
       ss_cold, and the two gaps apart by up to 48 ps. Every sample stayed inside the windows.
     - Costs margin, little
     - None. The inverter chains scattered as much (20 to 25 ps at ss_cold).
     - Not run in CI. clkgen_phases has no mismatch row.
   * - G4
     - The delay element's comment called it inverting, and it is not.
     - Cosmetic
     - Corrected.
     - None needed.
   * - G5
     - A run with no transient printed gap_max_ns = 0, which alone would pass its upper
       limit.
     - Cosmetic here, since the rows with lower limits fail on the same run
     - Corrected. clkgen_phases starts every edge time at -1 and fails the run when a phase
       edge or an edge of any output does not happen.
     - A copy of the deck with the clock held at 0 V, run once at tt and not kept, failed
       with 'a phase edge did not happen'.
   * - H1
     - With XMN3A at 3.6 um integ1 settled in 23.88 ns at ff_hot (extracted), 1.1 ns inside
       the row. A settling bench of the reviewer's own, scaled onto that figure, put the hot
       crossings with cap_wcs and at 1.08 V at 25.0 to 27.7 ns. A projection, not run on the
       project's bench.
     - Likely blocks integ1_settling at the crossings
     - XMN3A is back at 4 um, where ff_hot settled in 19.90 ns. The narrower device had given
       OTA1 only 0.07 dB at ss_cold and changed no verdict.
     - integ1_settle at every corner, extracted. The crossings (doc/crossings.md) ran before
       the return to 4 um and gave 16.8 to 20.3 ns on the schematic.
   * - H2
     - The reviewer's DC bench of one OTA gave a gain over +/-0.3 V at ff_hot that falls with
       the change (55.72 to 55.43 dB) where the notes say it rose.
     - Costs margin. Not reproduced on integ1_gain
     - None. integ1_gain prints the +/-0.1 V and +/-0.3 V figures apart, and gain_db is the
       lower of the two.
     - ota1_gain at every corner.
   * - H3
     - OTA2 on VCM at 1.32 V and 85 C leaves its NMOS cascode 0.154 V at the edge of the
       +/-0.25 V swing, and the reviewer's bench gave 55.70 dB over the full swing at ff_hot
       against 56.13 dB with VCMO.
     - Costs margin
     - None. ota2_gain is the lower of the +/-0.06 V and +/-0.25 V figures of integ2_stage, and
       that is the figure the model gets.
     - ota2_gain at every corner.
   * - H4
     - The loop benches were not rerun after the XMN3A change.
     - A gap, not a fault
     - XMN3A is back at the 4 um of the loop runs.
     - integ1_loop and integ2_loop at every corner, and at the crossings.
   * - H5
     - The CMC dummies over-correct at ss and cold by 7 to 8 mV in the integrating phase. The
       worst level found was 14.4 mV from VCM, at ss, -40 C and 1.32 V, mostly VCMO's lift.
     - Costs margin, no row fails
     - None.
     - cm1_level at every corner. top_seq does not run at the crossings.
   * - H6
     - The sink drain voltages in the bias comment were those of the 4 um device.
     - Cosmetic
     - Corrected with the return to 4 um.
     - None needed.
   * - J1
     - Common-mode steps at every phase edge from the comparators' kickback. In top_seq the
       output common mode of integ1 ran 0.47 to 0.66 V at tt and that of integ2 0.42 to
       0.74 V, each step taking about 10 ns to decay, with the virtual grounds and CMC
       following. The StrongARM input pair took 61 to 102 fC from each input at every edge.
       No row saw it, since the common modes were read 20 ns into the phase.
     - Eats OTA headroom, moves the comparators' input common mode
     - Not fixed. Two cuts of a switched neutraliser in the comparator brought the net kick
       to within 6 and then 4.5 fC a side, but each cost OTA1 its locked gain at ff_hot
       (54.63 and 54.37 dB), so the plain StrongARM stays (doc/failures/comparator-kickback.md).
       The SC CMFB moved to 50 fF units, which halves its hold-phase dip of y1
       (doc/design_notes.md). top_seq now reads both integrators' output and virtual-ground
       common modes at every time point. With buffered comparator inputs integ1's remain
       at 16 to 40 mV, from its own DAC at the start of P2 (doc/failures/integ1-cm-excursion.md).
     - cm1_out_quiet, cm1_vg_quiet, cm2_out_quiet and cm2_vg_quiet at every corner, at most
       40 mV, all four in signoff/pending.
   * - J2
     - comp_resolve was judged off the circuit, from 5 kOhm and 20 fF a side, where in the
       modulator comp1 decides 0.45 ns after P1 rises, on y1 at 0.68 to 0.91 of its held
       value. Over 30 samples at ss_cold the offset sigma was 1.38 mV with a mean of
       +0.49 mV.
     - About 1% of comparators might not resolve 5 mV in the circuit
     - comp_resolve runs both comparators in mash_core and steers y1 from -0.3 V and +0.3 V,
       and y2 from -0.18 V and +0.18 V, to held values of 5.0 to 6.0 mV of each sign, printing
       the value at the decision edge beside each. It found comp1 deciding wrongly at ff_hot
       on +5.9 mV held after y1 = -0.3 V: integ1's VREFN switch enables couple 4 fF to the
       y1 output of their own side in the layout, and their fall at P2D put -9 mV on y1
       0.5 ns before comp1's clock. mash_core now returns that charge through 5.4 and 5.9 fF
       (doc/failures/y1-kick-dac-enables.md); rerouting the enables belongs to the redrawn
       integ1. The 30 samples and a systematic-offset row moved to the comparator's own short
       bench, comp_offset.
     - comp_resolve at every corner; comp_resolve_mismatch (30 samples at ss_cold) and
       comp_systematic_offset (tt) on comp_offset.
   * - J3
     - OTA1 has no gain margin: 55.83 / 55.33 / 55.85 dB extracted at tt / ss_cold /
       ff_hot, 51.1 dB at 85 C and 1.08 V, 53.64 to 56.70 dB over 8 samples at ss_cold, 5
       of them under 55. The spread does not follow the sample's offset.
     - Blocks ota1_gain at the hot low-supply crossings and in mismatch
     - Not fixed in this cut. Gain boosting is the next cut of the OTA. The mismatch note
       was corrected (doc/failures/ota1-gain-mismatch.md).
     - ota1_gain_hot_low_supply and ota1_gain_mismatch, both in signoff/pending.
   * - J4
     - The model's a1 Cs2/Cf2 (1.0035 / 1.0032 / 1.0040) and top_seq's fitted stage-2 gain
       (0.9973 / 0.9975 / 0.9962) sit on opposite sides of 1, and no row compares them.
     - The model's leakage and SNDR can drift from the circuit unseen
     - About 0.37 of the 0.6% is the finite OTA gains, which the deck divides out and a
       closed-loop fit does not; the rest is a step of y1 of about 0.5 mV times the
       previous v1 that lands after Cs2 samples. The model now takes that step from its
       charge deck (doc/model.md, doc/failures/model-hold-step.md).
     - stage2_gain_model at every corner: top_seq's post runs the model on top_seq's input
       with the same corner's charge deck, at most 0.5% apart.
   * - J5
     - The datasheet showed three of five plots, solver/ kept seven copies of the
       whole-modulator decks, measure/blockparams.py and measure/model.py imported each
       other, and the crossings ran before XMN3A went back to 4 um.
     - Misleads a reader
     - Layout and top_seq pictures carry captions and join the datasheet; solver/ left the
       tree (the CPU note names the commit that holds it); the block parameter names moved
       to measure/__init__.py so the import runs one way; the crossings are rerun.
     - test_datasheet.py; a test that blockparams does not import the model; make crossings.
   * - J6
     - Power rose from 0.485 to 0.836 mW at tt with the OTA resize, a Schreier figure of
       merit of about 152 dB.
     - No row fails
     - The comparators' isolation and the boosters together should add at most about
       0.06 mW. The neutraliser's drive would have added about 11 uA for both comparators at
       tt; it is not in the design.
     - power at tt, and the supply table of the design notes.
   * - K1
     - The first cut of the neutraliser gives charge in proportion to VDD, about 115 fC/V,
       while the pair's kick moves about 17 fC/V. Net kick per input at ff, 85 C, 1.08 V
       +23.1 / -22.6 fC and at ss, -40 C, 1.32 V -27.8 / +29.7 fC.
     - Blocks the common-mode rows at the crossings
     - The second cut uses an NMOS dummy of the pair's type (22/1.25 um) whose channel goes
       as the pair's forms, within 4.5 fC at the locked corners and four crossings. Neither
       cut is in the design (J1).
     - comp_offset prints kick_eval_fc and kick_reset_fc; the crossings configuration runs it.
   * - K2
     - The first cut's 4/0.13 um input gates are 23 kOhm at 0.55 V at ss_cold, so MP was left
       114 mV below the input when they opened, and the ss_cold balance rested on that.
     - Costs margin
     - Second cut: gates sized as sw_tg, MP within 8 to 15 mV of the input.
     - comp_offset.
   * - K3
     - At evaluation the pair holds 13 to 16.5 fC before the first cut's drive moves, and at
       reset the drive falls in 0.3 ns where the pair returns its charge over 1.5 ns.
     - Costs margin
     - Second cut: the drive falls in two steps (reset peak 2 to 5 fC), but its switches wait
       for the decision, so the whole kick, 35 to 68 fC, is held for about 2 ns at evaluation.
     - kick_eval_peak_fc and kick_reset_peak_fc of comp_offset.
   * - K4
     - The losing raw output of the first cut reaches 0.731 V at ff_hot, above VDD/2, for
       200 ps, so a wrong-side Cd2 reference switch starts to close.
     - Costs margin
     - Second cut: 0.29 V at most, with the DP/DN inverters' NMOS at 1.5 um. The StrongARM in
       the design reaches 0.63 V at ff_hot (dn2_max of comp_offset), under VDD/2 of 0.66 V.
     - glitch_v of comp_offset.
   * - K5
     - The neutraliser's own mismatch adds about 0.3 mV in quadrature; the first cut's sigma
       was 1.238 mV over 30 samples, 0.012 mV inside 1.25 mV.
     - Costs margin
     - Second cut: 1.228 mV with a 32/0.8 um pair. The StrongARM in the design gives the
       figure of the CI run in the README.
     - comp_resolve_mismatch on comp_offset, 30 samples at ss_cold.
   * - K6
     - comp_offset's figures moved with its 0.5 ns maximum step (reset input capacitance 42
       against 69 fF at 0.05 ns).
     - Cosmetic
     - comp_offset holds its step to 0.05 ns.
     - comp_offset.
   * - K7
     - Both comparators with the first cut draw 24.4 uA at tt against the supply table's
       20 uA line, and the clock pin load grows from 7 to 28 fF.
     - Cosmetic
     - Not in the design (J1).
     - top_dc's power row.
   * - K8
     - With the clock stopped MP and MN float at 0.30 to 0.54 V, and the first evaluation
       after a restart kicks up to 40.9 fC.
     - Cosmetic
     - Not in the design (J1).
     - None needed.
   * - L1
     - The cancellation in mash_core follows cap_cmim while the wiring coupling it returns
       does not, so sized at ff_hot (cap_bcs) it over-cancels elsewhere: the part of comp1's
       edge value that follows the previous v1 goes from +0.70 to -0.47 mV at ss_cold. That
       helps a step from the far end and hurts one from the same side: y1 held at +5.0 mV
       after v1 = +1 reaches comp1's edge at about 3.5 mV at ss_cold and 1.5 mV at ff_hot with
       cap_wcs (reviewer's superposition of the note's figures, not simulated).
     - Costs margin
     - Not fixed. comp_resolve runs only far-end steps; two same-side steps for comp1 and a
       run at ff_hot with cap_wcs are the next additions to it.
     - comp_resolve at every corner (far-end steps only).
   * - L2
     - The cancellation is tied to one extraction of integ1. With the coupling gone (integ1
       redrawn, or mash_core run with integ1's schematic) the capacitors act alone, and a
       same-side 5.0 mV input at ff_hot would reach comp1's edge at about -1.9 mV, a wrong
       decision that the far-end steps would not show.
     - Blocks a row, latent
     - The enables and bottom-plate buses are to be routed away from y1, or shielded, when
       integ1 is redrawn around the gain-boosted OTA, and XKP, XKN, XCKP and XCKN removed with
       it. Every bench with mash_core runs integ1 extracted until then.
     - comp_resolve, extracted; the mash_core comment names the dependence.
   * - L3
     - The note compares a kick taken over part of the enable's swing with a return taken
       over the whole rail; the bottom plates give 1.65 fC differential, not the 1 fC that
       the mash_core comment said.
     - Cosmetic
     - Comment corrected.
     - None needed.
   * - L4
     - The 5.4 and 5.9 fF add 0.7% to OTA1's settling load in the modulator, which
       integ1_settle does not carry; KICKP and KICKN have no estimated wire load; the cap_cmim
       bottom plate faces y1.
     - Cosmetic
     - Not changed in this cut; the wire loads and the plate order go with the removal of
       the network (L2).
     - None.
   * - M1
     - Steps to the top of y1's range settle in 31.65 ns at ff_hot, since the low NMOS
       cascode lacks headroom hot.
     - Blocks a row
     - None kept. Three attempts missed or cost ota1_gain (doc/failures/integ1-top-step.md).
     - integ1_settling_top, pending.
