# Extracted integ1 missed its settling row

Two failures were met while integ1 was drawn. Both were seen in integ1_settle at tt, with
the extracted integ1 and the other blocks from their schematics
(`signoff sim signoff/integ1.toml integ1_settle --corner tt`).

## Coupled buses (OTA at three units)

The first drawing settled in 40.4 ns against 15.2 ns for the schematic. The first
extraction put the Cs1 and Ci1 buses side by side in one order (BP, TP, GN, Y1P), so
TP-BP and GN-Y1P each coupled about 50 fF, and every strap ran the full finger length.

Cause: in copies of the extracted netlist run by hand, turning every coupling between
signal nets into the same capacitance to ground brought settling to 25.7 ns, and doing
that for the bias nets alone changed nothing (44.8 ns). The couplings, not the load to
ground, took most of the time.

Fix: the top-plate and virtual-ground buses now run between grounded buses, in the
array channels and in the corridors, and straps reach the fingers only at their tops.
The OTA was resized on the main branch before this drawing was simulated again.

## Finger width (OTA at four units)

The resized OTA was first drawn with wider fingers than the schematic (sinks at 10 um in
place of 5 um, tail at 3.98 um in place of 1.99 um, CMC devices at 5.2 um in place of
1.3 um). LVS matched, because total widths agree, but integ1_settle gave 142 ns, with
the output common mode at 0.22 V and CMC at 0.05 V.

Cause: at equal total width the kit's model gives a different current for a different
finger width. An operating-point check at Vgs = 0.45 V and Vds = 0.3 V gave 13.6% more
current for the sink, 20% for the CMC device and 10% for the tail. The sinks then took more
than the folding sources could give, and the CMFB could not pull them back.

Fix: every OTA and switch device is drawn with the schematic's finger width. The long
devices are split over two rows to keep the block narrow.
