# Comparator dummy left below the input in reset

The first NMOS dummy neutraliser (28/0.65 um, gate on MP, source and drain on nx) kept the
first cut's phases: the switches opened about 1.2 ns after CLK fell, and nx fell through a
0.5/0.5 um NMOS. It returned only part of the kick, +51 fC at tt and +41 fC at ss_cold.

## Cause

The dummy takes its channel charge only once nx is below VMP - Vt, which the slow pull-down
reached after the switches had opened. The channel then formed from the isolated MP, which
fell to 0.42 V at tt against an input at 0.55 V. At the next evaluation the input first had
to lift the inverted dummy (about 250 fF) by 130 to 170 mV before nx removed its channel, so
the dummy gave back less than it took. The error grew from ss to ff, and it set how the
switches' conductance entered the balance, as in the first cut.

Smaller switches (2/0.3 um NMOS and 4/0.25 um PMOS) lowered the reset load by 4 fF, but
at ss_cold the net kick went to +14 fC because MP no longer settled before they opened.

## Fix

The switches are held about 2.2 ns into reset at ss_cold by ckd, from a 0.5/4 um inverter. nx is pulled
quickly to one threshold through a diode-connected NMOS and then ramped to VSS by a 4/0.25 um
NMOS, and a strong pull-down clamps it at VSS before the switches open. MP and MN now end
8 mV (ff_hot) to 15 mV (ss_cold) below the input. The short between them is 4/0.13 um, because
a 1/0.13 um short left them 17 mV apart at ss_cold and gave a 5.8 fC differential kick.

The figures are on the schematic, from ngspice runs of the deck that
`signoff sim signoff/biome_cascade.toml comp_offset --corner tt,ss_cold` writes, with the
sizes named here.
