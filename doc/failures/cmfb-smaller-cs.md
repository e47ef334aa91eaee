# Smaller CMFB capacitors: start-up and phase levels

Cs joins OTA1's outputs at the start of the hold phase with no differential charge, so the
first step was to make it smaller. Three sizings missed before the one now in
cells/ota.spice (Cc one 50 fF unit, Cs two, switches at half width). Each was run on the
schematic at tt, the loop rows by `signoff sim signoff/biome_cascade.toml integ1_loop
integ2_loop --corner tt` and the common-mode figures by the buffered-comparator copy of
top_seq described in the design notes (section CMFB at the start of the hold phase).

| Cc | Cs | Switches | integ1 cmfb_settle_clk | Result |
|---|---|---|---|---|
| 100 fF | 100 fF | 2/0.3 and 4/0.25 um | 8 | start-up at the row's limit |
| 50 fF | 50 fF | 2/0.3 and 4/0.25 um | 7 | hold and integrating levels 18 mV apart, cm1_vcm_mv 15.3 |
| 50 fF | 50 fF | 1/0.3 and 2/0.25 um | 7 | start-up one clock from the limit |

Cause: with Cs equal to Cc a common-mode error only halves each clock, against a third
with Cs at twice Cc, so the loop needs two or three more clocks from power-up. Halving Cc
with full-size switches doubles the voltage that their channel charge puts on CMC, and the
integrating-phase level fell 18 mV below the hold level (11 mV before).

Fix: Cs stays at twice Cc and both are halved, with the switches and the charge dummy
halved with them, so the charge on CMC scales with Cc. integ1_loop then settles in 5
clocks at tt, and the hold-phase dip at comp1's decision edge is about half of what it was.
