# The pfd bench negated the early edge

The first pfd bench read the early sampler's edge on the negated phase error, so a window whose
two samplers flipped together near +29.5 ps at typical was printed as edges at +29.5 and
-29.5 ps: a window centred on zero and about twice too wide. The pending reasons and the design
review's first R24 text were written from that reading and were wrong (design review R25).

## Fix

`window_edges()` in the pfd bench gives each edge as the phase error at which it fires less the
error at which `lead` flips, signed as found, and the early edge is the threshold of `early` going
low as the error rises. Unit tests give known answers from staircases in both orders and print a
window without width as found. Read that way, the CI-like run of commit 81cb04a put the old
samplers' edges at 1.5 and 1.5 ps from the flip at typical: no width at all.
