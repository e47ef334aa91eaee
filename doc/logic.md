# Cancellation logic

The combiner (rtl/combiner.sv) pairs the two comparator bits of a clock and registers
DOUT = (V1 + V2 - z^-1 V2 + 3)/2, or {V1, V2} while TEST is high. RST_N clears every
register asynchronously.

| Register | Clock edge | Holds |
|---|---|---|
| v1_held | falling | v1 of the current clock, taken at the end of P1 |
| v2_previous | rising | v2 of the previous clock |
| dout[1:0] | rising | the word of the clock that the edge ends |

## Testbench

benches/logic_tb.sv drives a combiner of its own from the real-number model (rtl/mash_model.sv
with its defaults, the ideal modulator with a -6 dBFS sine) and checks every word of 2000
clocks against a word that it computes from the bits. v1 is read 20 ns into P1 and v2 20 ns
into P2. The word of clock n is read 20 ns after the rising edge that ends clock n, and again
20 ns into P2, where it must still hold. The expected word is:

- (v1[n] + v2[n] - v2[n-1] + 3)/2 in normal mode, with 1 taken as +1 and 0 as -1;
- {v1[n], v2[n]} when TEST was high at the registering edge;
- 00 while RST_N is low, when it was low at the registering edge, and 1 ns after it falls.

A bit read while RST_N is low counts as 0 (-1), because reset clears the combiner's history.
The first word after a release in P1 therefore takes v2[n-1] as -1, and after a release in P2
it takes v1[n] as -1 as well.

RST_N and TEST move 10 ns into a phase, ahead of the bits read in that phase.

| Clock | Phase | Move |
|---|---|---|
| 4 | P2 | RST_N released after power-up |
| 500 | P2 | TEST high |
| 700 | P1 | TEST low |
| 1000 to 1003 | P1, P1 | RST_N pulse |
| 1300 | P2 | TEST high |
| 1400 to 1405 | P2, P2 | RST_N pulse in TEST mode |
| 1600 | P1 | TEST low |
| 1800 to 1801 | P1, P2 | RST_N pulse |
| 1900 to 1902 | P2, P2 | RST_N pulse |

The bench prints two figures:

| Figure | Counts |
|---|---|
| failures | words that differ from the expected word, model bits that are X or Z when read, a mode (normal, TEST, reset) with no word checked, and a normal-mode pattern of (v1, v2, previous v2) that never occurred |
| unknown_outputs | checks that find X or Z on DOUT, and changes of DOUT to X or Z, from the first assertion of RST_N on |

It is the command bench logic_tb with no_corners, since the model runs as the ideal modulator
with its defaults and the combiner is logic.

Note that Icarus 13.0 returns 1 for $isunknown of a concatenation of unpacked-array words,
whatever the bits. The bench copies the bits into one vector before it tests them.

### What was run

The bench was first run against a stand-in with the model's ports that gave seeded random
bits with the comparators' timing, and then with rtl/mash_model.sv at its defaults
(`signoff sim signoff/biome_cascade.toml logic_tb`): failures = 0 and unknown_outputs = 0 in
about a second. With tests/faults/combiner_v2_complement.patch applied to a copy it gave
failures = 2074 with the model and 1499 with the stand-in. Hand-made variants of the combiner that skip the v1 register's
reset, reset v2_previous to 1, reset dout synchronously, leave dout unreset, swap the TEST
word, take v1 at the rising edge, register the word at the falling edge or drop H2 all gave
failures above 0 (the smallest was 6, for the v1 register's reset).

## Flow

flow/logic_flow.py takes rtl/combiner.sv through the machine's OpenROAD-flow-scripts
($FLOW_HOME) on platform ihp-sg13g2 with flow/config.mk and flow/combiner.sdc, on two
threads. It empties build/logic_flow, which is the flow's WORK_HOME, before each run, since
make would keep earlier results. It prints setup_slack_ns and hold_slack_ns, the worst over
the slow and fast corners, and drc_violations from the detailed router.

The slacks are read from the final report (6_finish.rpt), which lists the worst path of each
path group with its corner. They must agree with the flow's own metrics (6_report.json) within
the report's rounding. The violations listed in 5_route_drc.rpt must equal the router's count
in 5_2_route.json. A failed make, a missing report or section, a path without a corner or
slack, or a disagreement ends the command with an error and no figure.

The flow runs CORNERS = slow fast on the platform's slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty, and synthesis maps with the slow one. The SDC sets a 62.5 ns clock on clk with
0.25 ns of uncertainty, derates of 0.95 early and 1.05 late, and 20 fF on each DOUT bit.

| Port | Reference edge | Max | Min | Reason |
|---|---|---|---|---|
| v1 | rising | 5 ns | 0 | comp1 decides at the rising edge, and 5 ns is the comparator's resolve limit |
| v2 | falling | 5 ns | 0 | comp2 decides at the falling edge |
| test, rst_n | rising | 5 ns | 0 | timed as outputs of a register on the same clock |
| dout[1:0] | rising | 31.25 ns | 0 | the decimator takes the word at the next rising edge, and half the period is left to the wiring and its setup |

The minimum of 0 is the earliest that a latch or a register can move after its edge.

### Results

From `python3 -m flow.logic_flow` on this machine, two threads:

| Figure | Value | Corner |
|---|---|---|
| setup_slack_ns | 24.96 | slow |
| hold_slack_ns | 0.15 | fast |
| drc_violations | 0 | |

The routed block has 30 cells (495 um^2), of which 4 are registers and 4 clock buffers. 14 are
buffers from the flow's repair, most of them hold delay cells on TEST, RST_N and the path from
v2_previous to DOUT, because the minimum input delays are 0 and the 0.25 ns uncertainty
applies to hold checks too. The global
router found no antenna violation. A run takes 98 to 110 s of wall time and 121 to 129 s of
CPU.

The flow's `make lvs` fails as installed and was not run. KLayout's DRC of the GDS
(`make drc`) and a simulation of the routed netlist were not run either.

## Planted fault

tests/faults/combiner_v2_complement.patch makes the combiner read comp2's decision inverted.
The [[fault]] entry combiner_v2_complement runs tests/test_combiner.py on it, and a second
entry aims the same patch at the logic_bench row of logic_tb.
