# Neutraliser returned a third of the kick

The first switched neutraliser had an NMOS switch from each input to its capacitor node MP,
and its drive and switch phases came from two minimum-length inverters. On the schematic the
kick fell only from 85.8 to 59.5 fC at tt and from 64.2 to 48.4 fC at ss_cold, and at ff_hot
the losing raw output rose past VDD/2 before the decision settled.

Cause: at reset the drive fell within a few tens of ps of the switch opening, so MP was
pushed below VSS, clamped by its junctions and left at -0.20 V. The next evaluation spent the
drive's charge on lifting MP back to the input. An NMOS switch also stops conducting once MP
rises above the input, which is where the charge has to flow at evaluation.

Fix: the switches are transmission gates (XS1P with XS1Q), and they open on ckd, which is CLK
through two 1 um long inverters, about 1 ns later at ss_cold. That brought the totals within
3 fC, but the drive then rose about 1.1 ns after CLK at ss_cold, behind the pair, so up to
16 fC was held at an instant. The phase gates were widened and nx is driven by a 4/1 um
inverter from CLK and g1, which moves it to about 0.3 ns after CLK and the peak under 9 fC.
