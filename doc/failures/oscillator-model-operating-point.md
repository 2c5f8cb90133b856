# Operating point of the behavioural oscillator

The oscillator model integrates its excess phase on an internal 1 nF node. Its rate starts with
the transient, and at the operating point the node had only a 1 fS leak to its start value. The
settling deck's operating point then failed dynamic and true gmin stepping, needed source
stepping, and with some balance codes failed altogether with NaN node voltages.

The leak is now 1 uS at the operating point, which pins the phase to its start value, and falls
to 1 fS once the transient starts. Dynamic gmin stepping then converges at once.
