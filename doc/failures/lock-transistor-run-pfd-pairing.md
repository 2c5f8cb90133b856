# Transistor run started with the PFD one cycle out

The first transistor run set the reference's phase against `fb` with the reference a little
late, so `fb` led at the PFD. The PFD's state still held a reference edge from before `fb`
started, so each `fb` edge cleared the reference edge of the cycle before, and `up` stayed on
for nearly 4 ns of every cycle. The pump put 35 fC a cycle into vctrl and pushed `fb` further
ahead. A loop in lock never meets this, because the pump has already paired the edges during
acquisition.

The phase step is now taken with the reference early, so `fb` is late at the PFD and the
stale reference edge is cleared in the first cycle. The reference is also moved over 3 ns, so
it never runs backward while it shifts by up to 2 ns.
