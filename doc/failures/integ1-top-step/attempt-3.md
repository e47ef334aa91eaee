# integ1 on steps to the top of y1's range, attempt 3: comp1's kick returned

Design: in mash_core, KICKC driven from P1DB by four sw_inv copies in parallel (so it
follows P1D one gate later), and a 100 fF cap_cmim from KICKC to each of Y1P and Y1N. The
network returns the gate charge that comp1's input pair gives y1 as P1D falls (64 to
109 fC a side from ss_cold to ff_hot) and takes back what it draws as P1D rises. It needs
no change to integ1's layout.

Run: `signoff run signoff/biome_cascade.toml` on the design with the network, integ1
extracted; `signoff sim crossings/biome_cascade_crossings.toml integ1_top_step --corner
ss_hot_lv,ff_hot_lv,ss_hot_lv_capwcs,ff_hot_lv_capwcs --samples 0` on the schematic; and
`signoff sim signoff/biome_cascade.toml BENCH --corner ss_cold,ff_hot --samples 0` on a
worktree where BENCH is integ1_gain with the same network added beside its comp1.

| Figure | Before | Attempt 3 |
|---|---|---|
| integ1_top_step settle_ns, tt / ss_cold / ff_hot, extracted | 19.53 / 22.03 / 31.65 | 20.45 / 22.70 / 26.53 |
| the same at ss_hot_lv / ff_hot_lv / ss_hot_lv_capwcs / ff_hot_lv_capwcs, schematic | 37.84 / 34.81 / 37.04 / 33.80 | 30.22 / 27.67 / 29.32 / 26.82 |
| cm1_out_quiet, tt / ss_cold / ff_hot (mV) | 107.9 / 76.7 / 139.4 | 64.0 / 62.5 / 61.7 |
| cm1_level at ss_cold (mV, at most 20) | 2.80 | 19.67 |
| ota1_gain with the network in integ1_gain, ss_cold / ff_hot (dB) | 55.24 / 56.12 | 55.43 / 54.51 |
| the same with 80 fF, ff_hot (dB) | 56.12 | 54.79 |

Every other row held in the signoff run, which does not put the network in integ1_gain.

A reviewer who saw only the specification, the plan and the change ran the same deck on
extracted integ1 at more cases: with the network ff at 1.08 V, 85 C, bcs gave 31.35 ns
(40.98 without) and ss at 1.08 V, 85 C, wcs 30.85 ns (37.61 without). It measured comp1's
kick at 64 to 109 fC over 81 points of process, supply, temperature and passives, moving by
under 4 fC with the supply, while the network's charge follows the supply and the capacitor
corner (98 to 145 fC, 119 fC at both ss_cold and ff_hot), so it over-cancels at most points.
The common mode still spikes by about 55 mV at the P1D edges, since the inverter does not
follow the comparator's own timing. No block bench carries the network.

Cause of the miss: the network adds 100 fF to each output, which slows the linear settling
by about 1 ns, so ff_hot still misses. It over-cancels at ss_cold by about 54 fC, and the
common mode left low at the end of P2 moves cm1_level to the edge of its row. With the
network in integ1_gain, the held error that it reads at ff_hot over +/-0.3 V grows, so the
kick that the network removes was holding up the ota1_gain figure there. The network was not
kept.
