# Sense outputs inverted and dragged by the arbiters

The first sense latch was set by a PMOS from the first reset inverter and read through three
inverters, so `up_s` and `dn_s` idled high and fell at the set edge. The development bench's
staircase showed `early` and `late` low at every phase error, and the waveform plot showed why.
The buffer is now two stages from the latch node.

With a 0.6 µm set device and a 1.2/0.6 µm latch inverter, the sense edges took about 175 ps from
the state node, and the skew of `dn_s` against `up_s` moved 1.4 ps for each picosecond of phase
error near zero, against 0.94 ps far from it. Each sense output's delay moved about 0.2 ps a
picosecond with the other side's timing, which points at kickback from the sign flop's and the
window's mutexes onto slow input edges. With a 1.5 µm set device, a 2/1 µm latch inverter and a
4/2 µm output stage the skew moves 0.92 ps a picosecond near zero at typical (development runs).
