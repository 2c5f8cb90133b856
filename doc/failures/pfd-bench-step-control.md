# Net charge a cycle depends on the time step

The pfd bench integrates the current into the held vctrl over each 4 ns reference cycle. With the step limit lifted to 50 ps and the default truncation tolerance, the charge of a cycle at zero phase error jumped by up to 0.04 fC from cycle to cycle and sat 0.07 fC (about 0.7 ps) away from a run at a 10 ps limit, because long steps reached into the edges. A 10 ps limit costs about 400 points a cycle.

The staircase now runs at a 100 ps limit with trtol=1, which keeps short steps at the edges. It holds the 10 ps result within 0.01 fC at zero phase error and 0.6 % at 100 ps, with about 210 points a cycle.
