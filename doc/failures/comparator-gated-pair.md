# Comparator with its pair behind the input switches decided late at ss_cold

To take the input pair off the inputs in reset, its gates were moved to the neutraliser nodes
MP and MN behind the input switches, with the neutraliser on the same nodes. On the
schematic cin_reset_ff fell to 6.4 fF, and integ1_settle (integ1 extracted) settled in
22.24 ns at ss_cold against 22.76 ns. But decide_ns on benches/comp_offset.sp grew from 1.50
to 2.28 ns at ss_cold, and once the neutraliser drive was made faster the comparator
repeated its previous decision at ss_cold instead of following the 5 mV input.

Cause: at ss_cold the input switches pass 0.55 V from a 1.08 V supply. The NMOS half has
under 0.1 V of overdrive once body effect is counted and the PMOS half is below threshold, so
near balance the gates follow the input only through tens of kOhm, and the 5 mV reaches them
after the pair has started to regenerate. In reset the shorted gates also drift 60 to 120 mV below the input
as the floating pair's channel fades, and the charge that closes that gap at evaluation
adds to the delay.

Status: the pair is back on the inputs. A gate switch with a bootstrapped gate, or one that
is not needed to carry the signal, would be required to use this arrangement at 1.08 V.
