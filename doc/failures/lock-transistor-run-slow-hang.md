# Transistor run hangs at slow in ngspice's transient operating point

In CI's run at slow, the transistor run's first start state (filter nodes held for the operating
point, 1 Tohm leak from every node) failed gmin and source stepping, and ngspice's transient
operating point then ran for over 30 minutes with no result. The bench tries its second start
state only when ngspice reports a failed operating point, not when its 60-minute time-out ends
a run, so the slow lock run gives no figures. The second start state (filter free for the
operating point, 1 Gohm leak) converged at slow and typical in earlier runs and failed within
minutes at fast, where the first converged.

Fix, not yet made: try the second start state first and the first as the fallback, and give the
operating point a time-out of its own, so that a hang moves on to the next start state.
