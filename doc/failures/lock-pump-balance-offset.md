# Loop does not settle after the trim at typical

In the first whole-loop run at typical (lock bench, schematic), the pump alone settled the loop in
103 ns, but with `fb` 18 ps early at the PFD. The pump's net charge at zero phase error (0.78 fC on
the cp bench, about 8 ps at 100 uA) and the PFD's up/dn skew (9 ps on the pfd bench) add to that.
The trim runs with the pump held and aligns `fb` with the reference, so it cannot see this offset.
At the start of part 3 the bench added its vctrl preset charge (30 fC over 10 ns, sized from
a 1.3 ps offset). The charge reached the oscillator through the filter resistor first, so vctrl
rose by 12 mV before it spread onto C1. The oscillator ran fast by several MHz, beyond the
injection lock range, and with the 20 ps reference step it slipped to the neighbouring lock point.
The loop then headed for a static error near 21 ps on the type-I time constant, and the run ended
unsettled (5.1 ps of wander over the last 32 cycles). In a scratch deck of the pump, bias and filter alone, enabling the pump after 100 ns off moves
vctrl by 0.05 mV, so the pump itself does not kick.

Not fixed yet. The pump's net charge and the PFD skew must come down to the budget (1.5 ps). The
vctrl preset of part 3 must include the pump's own balance offset, which part 1 measures, and must
be delivered while the pump is still held and injection holds the phase, slowly enough that the
resistor's share of it stays inside the lock range.
