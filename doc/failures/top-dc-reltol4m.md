# top_dc at reltol 4e-3 and 3e-3 stopped on 'timestep too small'

To cut the CPU time of top_dc, the deck was run at reltol 4e-3 in place of 2e-3, with the
1 TOhm shunt and the 2 ns maximum step kept, by
`signoff sim signoff/biome_cascade.toml top_dc --corner tt,ss_cold,ff_hot -j 1 --out build/runs/topdc_r4 --samples 0`.
tt and ss_cold ran all 386 clocks, in 734 and 754 CPU-seconds (about 101 accepted points a
clock against 131), with mean_error_pct = 0, model_gap_pct = 0 and power_mw = 0.8354 at tt and
0.6619 at ss_cold. ff_hot stopped after 355 CPU-seconds with "Timestep too small; time =
1.05334e-05, timestep = 2.5e-21", in P2 of clock 153.

Cause: the same kind of stop as in top-dc-timestep.md, at a looser tolerance. Where the
trajectory takes the solver decides on which clock it stops, so a setting that runs through
at two corners says little about the third.

Fix: none at this tolerance. At reltol 3e-3 all three corners ran through with their figures
held, so the deck takes 3e-3 (doc/cpu_budget.md, fourth round).

The 3e-3 deck then stopped in the clean-clone CI run at 876f0a0, at ss_cold, with "Timestep
too small; time = 6.28506e-06, timestep = 2.5e-21", on the design with clkgen's RC delays and
the CMFB charge dummies. The three corners that ran through before were on the earlier
design. The deck is back at reltol 2e-3, which ran through at all three corners on the
earlier design in two clean-clone CI runs.
