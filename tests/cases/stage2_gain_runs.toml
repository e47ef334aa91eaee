# Stage-2 input gain a1 Cs2/Cf2 at each corner, typed in from two runs.
# top_seq: the fitted stage2_gain of a clean-clone `bash .ci/run` (integ1 extracted, fingers unmerged).
# model: a1 cs2_gain / cf2_gain of the model bench's parameter deck, from
# `signoff sim signoff/biome_cascade.toml model --corner tt,ss_cold,ff_hot --samples 0`.

[top_seq]
tt = 0.9974
ss_cold = 0.9975
ff_hot = 0.9967

[model]
tt = { a1 = 0.40175, cs2_gain = 0.62295, cf2_gain = 0.24939 }
ss_cold = { a1 = 0.40131, cs2_gain = 0.62275, cf2_gain = 0.24912 }
ff_hot = { a1 = 0.40195, cs2_gain = 0.6235, cf2_gain = 0.24963 }
