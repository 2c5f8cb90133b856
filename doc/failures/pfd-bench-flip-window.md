# Sign flip outside the fine steps on a mismatch sample

The pfd bench places its 1 ps steps around the expected `lead` flip and then steps over the flip in 0.25 ps steps. The first version expected the flip at the path skew at zero phase error, 12 ps either way. On mismatch sample 9 at typical the skew was 31.7 ps and `lead` flipped near 52 ps, in an 8 ps coarse step, and the fine run, placed at the middle of that step, missed the flip.

Over the nominal corners and the ten samples the flip lay between 0.5 and 1.6 times the skew, because `up` moves by about 0.2 ps for each picosecond that `dn` moves, and within 14 ps of 1.2 times the skew. The 1 ps steps now reach 16 ps either side of 1.2 times the skew and of the expected balance point, and the fine run spans the whole step that holds the flip.
