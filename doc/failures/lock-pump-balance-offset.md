# Loop does not settle after the trim at typical

In the first whole-loop run at typical (lock bench, schematic), the pump alone settled the loop in
103 ns, but with `fb` 18 ps early at the PFD. The pump's net charge at zero phase error (0.78 fC on
the cp bench, about 8 ps at 100 uA) and the PFD's up/dn skew (9 ps on the pfd bench) add to that.
The trim runs with the pump held and aligns `fb` with the reference, so it cannot see this offset.
When part 3 enabled the pump again, vctrl rose by about 9 mV within two cycles although the phase
detector asked for down, the 20 ps reference step added to the error, and the oscillator slipped
to the neighbouring lock point. The loop then headed for a static error near 21 ps on the type-I
time constant, and the run ended unsettled (5.1 ps of wander over the last 32 cycles).

Not fixed yet. The pump's net charge and the PFD skew must come down to the budget (1.5 ps), the
pump's enable step must be found and removed, and the vctrl preset of part 3 must include the
pump's own balance offset, which part 1 measures.
