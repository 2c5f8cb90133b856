# Settling run with the step limit lifted

The settling run has no transistor tank, so its step limit was first lifted to 1 ns. On a 60 ns
stretch of the trim part at typical (pump held, injection on, the same deck at each setting), the
behavioural oscillator then settled 2.8 ps away from where a run at 2.5 ps put it. With a 10 ps
limit it was 1.5 ps away, with 5 ps 0.47 ps. The lifted step puts the edges of the shaper, delay
line and pulse gate late, and 2.8 ps is about one trim step, so the trim could end one code off.
Method gear at a 1 ns limit was 4.4 ps away.

The settling run now uses a 5 ps limit, at about 3.2 CPU seconds a nanosecond against 1.7 at the
1 ns limit and 5.1 at 2.5 ps. Its last 100 ns are not rerun at 2.5 ps: ngspice keeps the step
limit of a transient through `stop` and `resume`, and a train of source breakpoints every 2.5 ps
doubled the time points. The static error at 2.5 ps comes from the transistor run.

A limit of 100 ps with a train of 5 ps source breakpoints only around each reference edge (from
0.3 ns before to 1.3 ns after, where the shaper, delay line, pulse gate, PFD and pump act) ran
at half the speed of the plain 5 ps limit on the same 160 ns of the settling run at typical,
because ngspice cuts its step after every breakpoint.

Two further tries on the trim run at typical (the same presets, each run alone against the same
deck; CPU in seconds, fb offset held before the pump is enabled):

| setting | held offset (ps) | balance code | CPU (s) |
|---|---|---|---|
| 2.5 ps limit (reference) | 27.87 | -90 | 836 |
| 5 ps limit (kept) | 28.31 | -90 | 436 to 458 |
| 100 ps limit, the oscillator model holding 5 ps while the injection pair nears conduction and fb is in an edge (`$bound_step`) | 29.12 | -92 | 288 |
| 50 ps limit, a guard module holding 5 ps over two windows of each reference cycle | as fast as the 5 ps limit | | |
| 5 ps limit, `reltol=1e-3` in place of the kit-wide 1e-4 | 28.39 | -90 | 397 |

Outside the pulse and the fb edge the shaper and delay line still need the short step (the
model-bounded run is 1.25 ps off, twice the kept run's error), and where they switch the blocks'
own error control holds the step near 5 ps anyway, so the windows bought nothing. The cost is in
the transistor blocks, the pump's bias and replica loop first: a 40 ns stretch with the pump
removed ran in 56 % of the time. The 5 ps limit stays; the looser tolerance, 13 % faster and
0.08 ps off at typical, is not taken until it is checked at slow and fast.
