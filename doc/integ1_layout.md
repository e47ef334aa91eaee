# First integrator layout

integ1 is drawn by `layout/integ1.py`, a klayout.db script that places the kit's PCells
(SG13_dev nmos, pmos, cmim, ptap1, ntap1 and via_stack) one at a time and draws every wire
by hand. `make layout` writes build/gds/integ1.gds, and `make all` builds it before any
sign-off run. The GDS is never committed.

![integ1 layout](integ1_layout.png)

The picture is drawn from the GDS by `layout/plot_layout.py` (KLayout's LayoutView under
`klayout -zz`), with the drawing layers from active to TopMetal1.

## Floorplan

From top to bottom the block holds:

- the Cs1 and Ci1 capacitor array with its dummy ring,
- the switch PMOS row and the switch NMOS row (sampling, reference and top-plate switches,
  the DAC gating gates and the CMFB switches),
- the CMFB capacitors, and the divider that sets the output common-mode reference VCMO
  (three rhigh bars, drawn once, in two short rows),
- the OTA rows: folding sources and PMOS cascodes, input pair, tail with the CMC sink
  devices, NMOS cascodes in two rows, sinks in two rows.

The P side is drawn left of the centre line and the N side is its mirror image. Every row
keeps its source and drain tracks (Metal3) above the devices and its gate tracks below,
past the tap strip. Straps are Metal2. Rows are joined by Metal4 trunks in three
corridors: the left one carries the P-side nets, the right one their mirror, and the
centre one the shared CMFB, clock and folding-node nets.

## Capacitor array

All 28 units of Cs1 and Ci1 are 100 fF cmim squares of 8.11 um in one array of eight by
four, inside a ring of 28 dummies. The core is (row 1 at the bottom, A and a for Cs1 P and
N, B and b for Ci1 P and N, D for a dummy):

| Row | Units |
|---|---|
| 4 | D b B a A b B D |
| 3 | B A b B b B a b |
| 2 | b a B b B b A B |
| 1 | D B b A a B b D |

Each group is symmetric about the centre of the array, so its centroid is the centre, and
the N groups are the mirror of the P groups. The array is even in both directions because
a middle column or row would have to hold a P and an N unit at once. That leaves four
spare places, which are the corners of the core and carry dummies. Every dummy has its
plates shorted through a TopVia1 and tied to VSS, so LVS drops it.

Two channels between the core rows carry one Metal1 bus a net. The top-plate and
virtual-ground buses (TP, GN, GP, TN) run between two grounded buses, away from the
bottom-plate and output buses. A coupling from BP to TP or from Y1P to GN adds directly to
Cs1 or Ci1, while one to ground only loads the net. The same order is kept in the left
and right corridors, where GN and TP sit between VSS and VDD with a double gap.

## OTA

The device sizes come from one table at the top of the script, with the width, length,
fingers and multiplier of cells/ota.spice at k = 4 and the number of pieces. The input
pair is drawn as A B B A across the centre line (M2 outside, M1 inside), and the folding
sources the same way (M3 outside, M4 inside), so both pairs have their centroid on the
centre line. The tail is split in two about the same line in the row below. The cascodes
and the sinks are mirrored. LVS merges the parallel pieces and fingers, so a resize only
needs the table.

Every finger keeps the width it has in the schematic. The kit's model gives a different
current for the same total width in wider fingers, which LVS does not see
(doc/failures/integ1-layout-fingers.md).

Straps reach each source and drain column only near the top of the finger. With straps
along the whole finger the folding node coupled about twice as much to TAIL and to y1
(26 and 22 fF, against 13 and 12 fF now).

## CMFB

The CMFB capacitor row holds Cc and the two Cs units of each side as 50 fF squares of
5.72 um, the P side mirrored to the N side. Its CMFB switches are 1/0.3 um (NMOS) and
2/0.25 um (PMOS), one finger each, in the two switch rows.

The capacitor row carries a VSS track above its CMC track. Without it, the lowest gate
track of the NMOS switch row (P2DB) ran 2.2 um above CMC over about 38 um, 1.0 fF in the
extraction, and moved OTA1's integrating-phase common mode by about 6 mV at ff_hot
(failure note "Output common modes settle long after clock 8"). The single charge dummy
on CMC (XDA, 0.35/0.3 um) sits on the centre line of the NMOS switch row, under the
trunks, because half-width dummies beside each switch broke the spacing to the row's gate
strap (failure note "Half-width CMFB dummies failed DRC"). An upward strap stops at its
pad, so that it clears the gate strap of so short a device. The tracks of that row keep VSS
between GN and the DAC enable, which the CMFB nets must not take.

## Sign-off

`signoff/integ1.toml` (kind analog) runs DRC, LVS and extraction with capacitance only,
the area row and the settling row of integ1_settle on the extracted netlist. The bench's
other blocks (clkgen, bias, comp, integ2) come in through `[spice] include` as plain
subcircuits from their schematics, because a listed cell without a layout leaves the row
judged on the schematic. Its planted fault,
tests/faults/integ1_ci_unit_on_cs.patch, draws one Ci1 unit of the P side as a Cs1 unit,
and LVS reports the changed capacitor areas.

Magic lists every finger of a transistor as a device, 314 in all, against 63 transistors in
the schematic. `make` therefore runs `signoff extract layout/extract.toml integ1` and
layout/reduce_extracted.py, which merges the fingers that share gate, bulk, size and both
diffusion nets into one device with m fingers and drops the shorted dummy capacitors of the
ring. Every wiring capacitor is kept. Both configurations simulate that netlist through the
`extracted` key, and signoff/integ1.toml's LVS and pex checks match it against the schematic
and count its capacitance. The kit's mismatch model draws a merged device once with
sigma/sqrt(m l w), the spread of its fingers in parallel. integ1_gain at tt gave 55.846 dB on
both netlists, and integ1_settle 18.753 ns against 18.75 ns, at 36% and 38% of the CPU time.

The estimated wire loads inside integ1 are gone, because the extraction now gives them.
The 30 fF route from y1 to integ2 and comp1 belongs to the level above and is in
cells/mash_core.spice.

## Results

Size, DRC, LVS, wiring capacitance, the settling row at tt and the planted fault come from
`signoff run signoff/integ1.toml` on the drawing as committed, with the neutralised
comparator in the bench, which ended in SIGNOFF PASS. The settling figures at ss_cold and ff_hot come
from the same extracted netlist, by `signoff sim signoff/biome_cascade.toml integ1_settle
--corner ss_cold,ff_hot --samples 0`.

| Item | Result |
|---|---|
| Size | 123.5 x 228.5 um, 28,227 um2 |
| DRC (KLayout, kit deck) | no violation |
| LVS | match |
| Wiring capacitance (integ1.wiring_fF) | 1,873 fF in all |
| integ1_settle settle_ns, tt | 18.3 ns |
| integ1_settle settle_ns, ss_cold | 22.6 ns |
| integ1_settle settle_ns, ff_hot | 19.0 ns |
| Planted fault | caught by LVS (capacitor areas of XCSP1 and XCIP1 differ) |

With 100 fF CMFB units the block was 123.5 x 230.9 um (28,522 um2) and settled in 23.0 ns
at ss_cold with the same comparator. With the earlier comparator the 50 fF design settled
in 18.0, 22.3 and 18.2 ns at tt, ss_cold and ff_hot, against 18.8, 22.8 and 20.0 ns.

The largest wiring loads are on y1 (about 185 fF a side), on the virtual grounds (about
150 fF a side) and on the folding nodes (about 90 fF a side). The couplings that add to
the capacitor ratio are about 7.5 fF from BP to TP a side, 1.9% of Cs1, and 10.5 fF from
GN to Y1P, 1.05% of Ci1, so Cs1/Ci1 in the extracted netlist is about 0.85% above the
unit count. Most of the latter is the fringe of each unit's own top plate to its bottom
plate, about 1 fF a unit in both groups. These figures are sums of the extracted coupling
capacitors in build/signoff/integ1/netlists/integ1.spice.

Each step takes, on this machine: `make layout` 6 s, `signoff extract` 3 s, DRC 10 to
19 s, LVS 2 to 5 s, the planted fault 7 to 13 s, and the extracted integ1_settle run of the
sign-off about 3 minutes with other simulations running beside it.
