# Half-width CMFB dummies failed DRC

With the CMFB switches at half width, the two charge dummies on CMC were first halved as
well, to 0.175/0.3 um, one beside each of XSA2 and XSA4. `signoff run signoff/integ1.toml
--only drc,lvs,pex,faults` failed: Gat.b (2), M1.b (8) and M2.b (8) at both dummies, and
LVS found the dummy's gate on a net of its own.

Cause: the row draws a device under 0.8 um wide with its source and drain vias at mid
height, and at 0.175 um their pads come within 0.16 um of the gate strap below the channel,
where M1.b needs 0.18 um.

Fix: one 0.35/0.3 um dummy serves both switches, since both leave their charge on the
same CMC node. It sits on the centre line of the NMOS switch row, under the trunks. The
schematic holds the same single device.
