# Loop benches' operating point 6 to 14 mV off the transient

The loop decks check that each .op common mode lies within 10 mV of a transient of the
same network. The first versions missed by 6 to 14 mV.

Cause: the CMFB clocks stopped in an arbitrary phase, Ci started with stray charge, and at
85 C the switch junctions leak 20 to 100 pA into the frozen nets, which across the 1 GOhm
DC paths moved the common mode by 10 to 14 mV.

Fix: the CMFB clocks stop in the frozen phase and the network rests 8 clocks before it is
sampled; a bench switch shorts Ci until the clocks stop; and the DC-path resistors are
1 GOhm during the transient and 10 MOhm for the .op and .ac. The error is now 0.5 mV or
less.

With the second cut of the OTA and sinks twice as wide as the present ones, the .op of
integ1_loop at ss_cold did not converge: gmin and source stepping both failed, the
operating point came out 533 mV off the transient, and the deck failed both phase-margin
rows as it should. Raising itl1 and the stepping counts did not help. The same deck
converged again (0.28 mV off the transient) once the VBNC branch ran at 25 uA, and it
converges with the sinks narrowed back. Nothing in the deck was changed for it.

At the crossing ss, -40 C, 1.08 V with typical passives, integ1_loop's .op failed in the
same way (537 mV off the transient). Cause: the SR latches of the comparators that load the
networks hold in reset and have two operating points, and Newton did not settle on
either. Fix: a .nodeset on the four latch outputs. The same deck with it gave 0.18 mV at
that crossing, and the locked corners gave the same margins as before to the last digit.
