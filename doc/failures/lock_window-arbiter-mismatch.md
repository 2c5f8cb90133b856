# Window edges spread by the input stages and the arbiters

The sign flop and both window arbiters are NAND mutexes of one design with 2 um by 0.2 um deciding devices, fed through two inverters from `up_s` and `dn_s`. The window arbiters share their input inverters and carry the rppd and cap_cmim delay on one input and the matched dummy on the other. The corners hold (see the failure note on the window delay and the corners), but the mismatch spread is far above the 1 ps sigma aimed at.

On 10 fixed-seed mismatch samples at typical (development bench of the two cells, `signoff sim --samples 10`, cells of an earlier unlanded commit, schematic):

| figure | least | largest | sigma |
|---|---|---|---|
| flop offset at the sense outputs (ps) | -2.45 | 4.53 | 2.06 |
| late edge from the flop's decision point (ps) | 5.29 | 20.24 | 4.77 |
| early edge from the flop's decision point (ps) | -22.04 | -11.93 | 3.01 |

Seven of the ten late edges and seven of the ten early edges lie within 12 to 18 ps. The same run with the 7.5 fF capacitor gave sigmas of 2.07, 4.76 and 3.05 ps, so the trim did not change the spread.

We split the spread from the samples. The window's width (late less early) has a sigma of 2.8 ps, so each window arbiter's own offset is about 2.0 ps. The window's centre less the flop's offset, which holds the skew of the two shared input paths, has 2.7 ps, and the flop's offset adds its own 2.1 ps to both edges.

The flop's mutex decides on an edge of about 34 mV/ps at typical, so most of its offset comes from its input paths. Each is two stages with about 70 ps of delay, and an estimated current mismatch of 2 to 5 % in their 0.13 um devices (threshold over overdrive, and the kit's 2 nm length sigma) gives 1 to 2 ps a path. The window's mutexes decide behind the delay resistors on edges of only 9 to 12 mV/ps (130 to 160 ps from 10 to 90 %), because the shared second stages also drive a dummy capacitor and two resistor chains, so their deciding pairs add the 2 ps of each arbiter.

## Open

Both terms must fall by about four times. The next steps are fewer and faster stages ahead of the decision (one inverter and a mutex on falling inputs), longer and wider devices in the stages that stay, and a second stage strong enough that the delay's loads do not slow the edge into the mutex. Each of these changes the edge into the delay, which moves the corner tracking, so it must be rerun at every corner. Larger input stages also load the sense outputs, so the phase detector's sense buffers must grow with them.
