# integ1 on steps to the top of y1's range, attempt 2: faster common-mode loop in P2

Design: OTA1's CMFB with Cc at 100 fF and Cs at 200 fF a side, in 100 fF units (Cs/Cc kept
at 2, so start-up is unchanged), drawn in integ1's CMFB row (28,522 um2, DRC and LVS clean)
and extracted. In P2 Cc alone senses the outputs, so the larger Cc brings the output common
mode back faster after comp1's reset kick.

Run: `signoff run signoff/biome_cascade.toml` on the design with this CMFB and attempt 3's
network in mash_core, integ1 extracted; integ1_gain holds no mash_core, so its figure is
this CMFB's alone. integ1_top_step without the network comes from a copy of that run's
ff_hot deck with the network taken out. On the schematic, copies of the ff_hot run deck with
Cc alone enlarged, and `signoff sim signoff/biome_cascade.toml integ1_loop --corner
tt,ss_cold,ff_hot --samples 0` for start-up.

| Figure | Before | Attempt 2 |
|---|---|---|
| integ1_top_step settle_ns, ff_hot, extracted | 31.65 | 33.17 |
| the same with attempt 3's network, extracted | 26.53 | 27.68 |
| ota1_gain at ss_cold, extracted (dB) | 55.24 | 54.65 |
| settle_ns at ff_hot, schematic, Cc 100 / 150 fF, Cs 100 fF | 33.63 | 28.16 / 25.74 |
| integ1_cmfb_settle, schematic, Cc 100 / 150 fF, Cs 100 fF (clock) | 5 | 8 / 10 |

Cause of the miss: the gain that the schematic showed did not come through on the extracted
netlist, where CMC carries about 86 fF of wiring and the sense divider is weaker. What else
made the extracted figure slower was not run down. ota1_gain fell under 55 dB at ss_cold.
Cc alone brings start-up to the 8 clocks of integ1_cmfb_settle at 100 fF and past them at
150 fF. The change was not kept.
