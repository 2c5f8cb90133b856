# Dump node drift with the pump disabled

With `cp_en` moved onto the current sources, the first cut sent each source straight into the
dump node while disabled. The sources then skipped the drop of the closed dump switch, so they
ran at other drain voltages than when enabled, and their currents differed by more than the
4 µA that the dump follower can supply. At typical, with vctrl held at 0.6 V and the pump
disabled, the operating point put the dump node at 0.464 V against 0.595 V enabled. The trim's
sum node parks on the dump node, so the enable then had to pull it 136 mV onto vctrl.

The disabled path now runs through a copy of the closed dump switch on each side (XMPx and
XMNx), so the sources rest at the same voltages in both states and the dump node follows vctrl
(0.594 V at 0.6 V, same run).

The cp bench's first enable test had the same fault on the bench side. Its pulse sources start
at 1 ns, so the 16 ns after the enable held four cycles of up and dn pulses, and the figure was
40 to 65 fC. `pon = 0` now holds up and dn at their dc values for that test. With both fixes the
enable puts 1.18, 0.96 and 1.65 fC into vctrl at typical, slow and fast, most of it the balance
trim's idle current (64, 51 and 94 nA) over the 16 ns (`signoff sim ... cp --samples 0`,
schematic).
