# Split comparator tail raised the offset

To cut the comparator's load in reset, the common tail (XMT) was split into one 2/0.13 um
device per input device, so that in reset the two sources float apart and the gate-source
capacitance no longer loads the inputs differentially. On the schematic cin_reset_ff fell
from 63.5 to 49.9 fF at tt, and decide_ns at ss_cold from 1.57 to 1.48 ns. In the first 13
fixed-seed samples at ss_cold on benches/comp_offset.sp, sample 11 never decided the -5 mV
input and sample 10 had an offset of 3.6 mV, where the common tail gave at most 2.4 mV over
all 30.

Cause: each floating source charges in reset until its device's subthreshold current meets
its own tail's leakage, so the two sources start each evaluation at levels that differ with
the mismatch of the small tail devices, and the tails then pull with mismatched currents.
A 4/0.13 um switch joining the two tails while the clock is high kept the load at 50.5 fF,
but 16 samples still gave a sigma of 1.48 mV and offsets down to -3.6 mV.

Fix: the common tail was kept. With the final sizes the load in reset is 65 fF, 8 fF above
the earlier comparator.
