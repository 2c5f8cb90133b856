# Pulse train did not lock the oscillator at its idle 8.0 GHz setting

The first pulse bench set vctrl for exactly 8.0 GHz with the injection idle, then applied the 250 MHz pulse train. The oscillator never locked. Each pulse advances the oscillator by 2 ps to 5 ps on average, through the amplitude it removes and the slow recovery of the varactor bias, while one pulse corrects at most about 2 ps. The lock range is therefore only a few MHz wide and sits below the idle 8.0 GHz setting. A 20 ps phase step also only read that 2 ps limit, not beta.

The bench now runs a short probe train that walks across the oscillator phase, offsets vctrl to the middle of the range of the pull it measures, places the first pulse where lock will settle, and steps the train by 5 ps. The slow creep with about 0.5 ps of irregularity that the step response first showed came from the bench, which read the landing from the time of the pulse peak on the 2.5 ps time grid (see the pulse bench notes), not from the varactor bias. Read against the source edges, the response is a clean geometric decay. In the loop, the charge pump must still hold the oscillator inside a lock range of a few MHz.
