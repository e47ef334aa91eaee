# The model's Cs2 took y1 after its hold step

Once top_seq's post ran the model on top_seq's own input, the stage-2 gain that the model's
record gave through measure.topseq.stage_fits was 0.2438%, 0.1968% and 0.3647% above the
transistors' at tt, ss_cold and ff_hot (integ1 extracted). The figures came from the post's
command, `python3 -m measure.topseq top_seq.dat --t0 1e-6 --vdd VDD --vcm 0.55 --first 17
--last 64 --model DIR`, on the run folders of `signoff sim signoff/biome_cascade.toml top_seq
--corner CORNER`, with the model as it was then.

Cause: y1 moves between the end of p2, where Cs2 takes it, and the hold phase, where comp1
decides on it and top_seq reads it. The move follows the v1 that drove that p2 (about
-0.49 mV times v1 at tt), and the model had Cs2 take the held value. The stage-2 fit reads
the held y1, so the transistors' fit carries the move and the model's did not.

Fix: the parameter deck measures the move (hold1_step_mv, from the held and end-of-p2 values
that it already prints), and the model's Cs2 takes the held y1 less hold1_step_mv times the
v1 of the p2 before. The gap is then 0.045%, 0.063% and 0.147% (doc/model.md, Stage-2 gain
against top_seq).
