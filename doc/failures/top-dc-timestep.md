# top_dc stopped on 'timestep too small' at ss_cold

The clean-clone CI run at commit 1eb0728 lost top_dc at ss_cold: ngspice stopped with
"Timestep too small; time = 8.22274e-06, timestep = 2.5e-21" near the start of P2 of clock
116, after 354 CPU-seconds. tt and ff_hot ran through. It was the first whole run with
integ1 simulated from its merged-finger netlist, with top_dc at reltol 2e-3.

Cause: not isolated. The extracted integ1 holds three nets that touch nothing but wiring
capacitors, which Magic ties to ground through 1e15 ohm, and the run was at the loose end
of the solver settings that doc/cpu_budget.md chose. The stop is a matter of where the
trajectory goes, so another setting can pass or fail on another clock.

Fix: `.option rshunt=1e12` in top_dc, which puts 1 TOhm from every node to ground (0.5 pA at
0.5 V, far below any device current of the modulator). The same deck at ss_cold then ran all
386 clocks in 1,220 CPU-seconds, with mean_error_pct = 0 and power_mw = 0.662
(`signoff sim` on a copy of the deck, `--corner ss_cold --samples 0`). A copy at reltol 1e-3
without the shunt also ran through, in 1,644 CPU-seconds (mean_error_pct = 0.3125, power_mw
= 0.662), so the shunt was taken for its lower cost.
