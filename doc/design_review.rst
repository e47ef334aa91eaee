Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it and worked
only from the requirements and the plan, by reading, arithmetic and small behavioural
models. A second reading of the plan later added case C1. The first cut was then read as
a design review against runs of its benches at the locked corners and at crossings (cases
F1 to F7), and the second cut of the OTA, its CMFB and bias, and the stage-2 scaling were
each given to a reviewer who saw only the specification, the plan and the change (cases
D1 to D6 and E1 onwards). Each case below was checked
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
       crossing with cap_wcs is not run yet and is listed in signoff/pending.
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
       planted fault swap_cf2_drive, which must fail stage2_gain. A top_dc run at tt on a
       copy with that patch applied still gave a mean error of 0% of full scale, which
       confirms the case. stage2_steps is still missed at ss_cold and is listed in
       signoff/pending.
   * - R6
     - The SNDR budget used 1.2e-9 for the E2 term (it is 6.0e-9), named the wrong
       ratio for first-order E1 leakage, and the model had no thermal noise.
     - Costs margin, misleads the model
     - Budget corrected in the plan. The model takes a1 Cs2/Cf2 and seeded white noise.
     - The model is not built yet; its rows stand in signoff/pending.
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
     - The model is not built yet; its rows stand in signoff/pending.
   * - R9
     - The negedge v1 register of the combiner left without reset gives X on the first
       output word.
     - Fails logic_reset
     - Every register of rtl/combiner.sv is reset.
     - tests/test_combiner.py runs the reset check in Icarus. The logic_reset row needs
       the logic testbench, which is not built yet.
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
