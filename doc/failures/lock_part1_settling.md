# Lock bench part 1 too short for a 40 mV preset

In the behavioural deck (`signoff sim signoff/canlock.toml behavioural --corner typical`), part 1 does not settle in its 250 ns. Started with vctrl 40 mV below lock, the pump loop ends part 1 with a phase error of 64 ps and vctrl 6.9 mV above lock, so the deck prints `settle_ns = nan`.

With the pump held in part 2, each mV left on vctrl moves the measured offset by 1.5 ps at beta = 0.2, so the trim would be set about 10 ps wrong. The same netlist, run by hand with a longer part 1, needs 500 ns for vctrl to stay within 1 mV and 675 ns for the phase error to stay within 1 ps. The deck therefore starts parts 2 and 3 at the lock point. The lengths for other presets are in `doc/loop_budget.md`.
