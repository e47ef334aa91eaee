# Comparator neutraliser switches inside the decision window

With the NMOS dummy neutraliser and its switches closing as CLK rose, the kick was within
2.8 fC at the seven corners of the short bench and the largest held charge within 9.5 fC.
The 30 fixed-seed samples at ss_cold, however, gave an offset sigma of 1.74 mV, and sample
22 did not resolve one sign of the 5 mV input.

## Cause

At 0.55 V and ss_cold both halves of each input switch are close to threshold, so the
current through a switch depends steeply on its threshold. With the switches closing at the
clock edge, the dummy charge and the step between MP and the dipping input both flowed
through them while the pair integrated. A 10 mV gate shift on one NMOS switch (XS1P) moved the
trip point by 3.75 mV, and on one PMOS switch (XS1Q) by 1.24 mV. With the kit's mismatch that
is about 1.3 mV of offset from each NMOS switch. A 5 mV shift on one dummy's gate did not
move the trip point by one search step (0.125 mV).

Moving only the nx rise 0.6 ns later lowered the NMOS switch's share from 0.37 to 0.29 mV per
mV, because the switches still closed at the edge.

## Fix

The switches now close from ge, CLK delayed by a 0.5/2.5 um inverter, about 2 ns after the
edge at ss_cold and after the latch has decided. The same 10 mV NMOS gate shift then moves the
trip point by 0.11 mV, and the 30 samples give 1.228 mV (note "Comparator offset too large
for a 5 mV input"). The cost is the held charge at evaluation, which is now the
whole kick of the pair for about 2 ns (note "Comparator kickback on the integrator common
modes"). The long devices sit in the second inverter of each delay, so the clock pin sees
only minimum inverters.

All figures are on the schematic, from ngspice runs of the comp_offset deck that
`signoff sim signoff/biome_cascade.toml comp_offset --corner ss_cold` writes, with the cell
changed as named. The sigma is from
`signoff sim signoff/biome_cascade.toml comp_offset --corner ss_cold --samples 30 -j 2`.
