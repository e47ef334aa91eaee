# integ1 common mode dips at the start of the integrating phase

With the comparator inputs taken through ideal unity buffers, integ1's output and
virtual-ground common modes still leave their settled levels by up to 25 and 36 mV at tt,
against the 10 mV aimed for. The largest excursions come at the start of P2, OTA1's
integrating phase, and grow with the step of y1. The hold phase, where the CMFB's Cs joins
the outputs, gives 6 to 7 mV at the output and 4 to 5 mV at the virtual ground at every
step size. Figures from the extracted integ1 at tt, in the buffered-comparator copy of
top_seq (design notes, CMFB at the start of the hold phase), per clock and each against
the common mode 1 ns before the end of its own half clock:

| y1 step in P2 | Output, P1 / P2 (mV) | Virtual ground, P1 / P2 (mV) |
|---|---|---|
| +102 mV (clock 17) | -6.0 / -5.9 | -4.4 / -10.1 |
| -202 mV (clock 40) | -6.2 / -14.2 | -4.6 / -21.7 |
| +298 mV (clock 64) | -6.8 / -25.1 | -5.0 / -36.3 |

Cause: the DAC's bottom plates do not move together. The same copy of top_seq, cut to 22
clocks and saving the plates, shows on the schematic at tt that the plate going down
through its NMOS reference switch crosses the middle of its step 0.2 to 0.3 ns before the
plate going up through its PMOS switch. At the -288 mV step of clock 19 the common mode of
the bottom plates falls by 88 mV for about half a nanosecond. Through Cs1 it takes the top
plates down by 50 mV, the virtual grounds by 34 mV and, through Ci1, the outputs by 23 mV.
The error grows with the size of the plate steps, so it grows with the y1 step.

Fix: not made. The CMFB change of the design notes lowers the hold-phase part from about
8.5 to 6.5 mV at the output and from 6.2 to 4.7 mV at the virtual ground, and leaves this
one. The rising and falling bottom-plate edges of the DAC would have to be matched, for
example by a wider PMOS reference switch or a slower NMOS enable. The reference switches
were doubled for integ1_settle at ss_cold, so either change has to be checked against that
row, and a wider PMOS switch row against the area row.
