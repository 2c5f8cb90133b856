# Charge lost to the source drains

The first steering pump sent idle currents to a dump node that floated where the up and down currents balanced. During long up pulses it drifted far from vctrl, and each new pulse first had to recharge the source drains (a few hundred femtofarads on the up side), so a transient with 0.6 ns up pulses every 4 ns delivered about a third of the expected charge at typical.

A weak two-pair follower now holds the dump node at vctrl, with 2 pF on the node to carry it through a pulse, and the same transient delivers about two thirds of the expected charge. The rest is lost while the follower, limited by its 8 uA tails, recovers after each long pulse. In lock, with equal 100 ps pulses, the dump node stays within about 20 mV of vctrl.
