# Transistor run hangs at slow in ngspice's transient operating point

In CI's run at slow, the transistor run's first start state (filter nodes held for the operating
point, 1 Tohm leak from every node) failed gmin and source stepping, and ngspice's transient
operating point then ran for over 30 minutes with no result. The bench tried its second start
state only when ngspice reported a failed operating point, not when its 60-minute time-out ended
a run, so the slow lock run gave no figures and CI ran past its time.

Cause: ngspice's last resort for the operating point is a transient of 10 us in 100 ns steps
(its `optran` default); with the 8 GHz tank and the latches of the loop it takes steps of a few
picoseconds over all of it.

Tried: bounding that transient to 2 ns in 10 ps steps (`optran 1 1 1 10p 2n 0`). Every start
state then ended its operating point within 75 CPU seconds, but the state it gave was not an
operating point: in the settling circuit the bias had not started (vmid 0.156 V and the pump's
bias 0.093 V, against 0.600 V and 0.347 V from gmin stepping), and a settling run from it moved
9.5 ps in its first 100 ns. The bound was dropped.

Fix: the transistor run tries the filter-free start state first. With the filter free the
operating point does not depend on the settled values; it converged by gmin stepping at typical
and by source stepping at slow. At fast its default transient converged in one trial and failed
with "timestep too small" within minutes in the lock runs of this fix, where the held start then
converged by source stepping. The filter-held start is the fallback; it is the one that hung at slow, so a
hang there is still possible if the free start ever fails at slow. The lock bench's time-out is
125 minutes (raised from 105 when the model and logic benches began to run beside it in CI and
share its cores), so such a hang ends the bench, not CI.
