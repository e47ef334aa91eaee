# Stage-2 input gain a1 Cs2/Cf2 at each corner, typed in from one clean-clone `bash .ci/run`
# (commit 1eb0728, integ1 extracted with its fingers merged).
# top_seq: the fitted stage2_gain of the whole modulator.
# model: a1 cs2_gain / cf2_gain from the model bench's parameter deck.

[top_seq]
tt = 0.997359
ss_cold = 0.997455
ff_hot = 0.996587

[model]
tt = { a1 = 0.40175, cs2_gain = 0.62295, cf2_gain = 0.249391 }
ss_cold = { a1 = 0.401305, cs2_gain = 0.622749, cf2_gain = 0.249122 }
ff_hot = { a1 = 0.401948, cs2_gain = 0.623496, cf2_gain = 0.249626 }
