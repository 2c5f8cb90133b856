# Lock runs lost their preset vctrl

With the balance trim in the pump, the operating point of the settling and transistor decks
failed gmin and source stepping, and ngspice fell back to its transient operating point. That
fallback drops every `.ic`, so the trim run started with vctrl at 0.167 V instead of 0.474 V, the
behavioural oscillator ran 200 MHz low and slipped through 128 rad before the pump was enabled.
A `.nodeset` of every node from a separate operating point with vctrl forced converged at one
balance code and not at the next, and a voltage-controlled switch to the preset made the
fallback itself fail. Taking the whole state with `uic` left the transistors' inner nodes at 0 V,
which pulled vctrl down by 10 mV at the first step.

Each preset node is now held by a 1 S conductance to its preset value, faded out over the first
picosecond of the transient. The fallback converges with it and keeps the preset.

That held start was fragile. At typical, a settling run with vctrl preset to 0.4738 V failed
the fallback too ("timestep too small", trouble at `cp_en`) while presets 0.1 and 1 mV away ran,
and the whole transistor loop's fallback ran over 20 CPU minutes with the hold on. Both decks now
add a 1 Tohm leak from every node (`rshunt`), with which source stepping finds the settling
run's operating point; it draws 0.5 pA from vctrl against the trim's 20 nA unit. In the
transistor run the hold is off for the operating point, pulls the filter nodes to their settled
values from the first picosecond, and fades out 6 ns before the loops close. Starting that run
with `uic` instead left the bias's `vmid` at 0.28 V and the tank still at 10 ns, so no `fb` edge
came before the reference was aligned. Its operating point still failed at balance code -81 and
at code 0 while it converged at -90, with 1 Tohm or 1 Gohm leaks, until the tank's two nodes were
also held at the tank's crossing level for the operating point; gmin stepping then converges,
and a 100 fC kick across the tank 10 ps into the run starts it.
