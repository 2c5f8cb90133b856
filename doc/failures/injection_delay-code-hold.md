# Code written just after an edge shifted that edge

In the first retiming latch the transmission gate took the code input directly. The gate's NMOS closes only when `in_b` falls, about 20 ps after `in` rises, so a code written 10 ps after a rising edge partly reached the control lines while the edge was still on the first load node. On the delay bench at typical, four of the thirteen glitch cycles were delayed by up to 2.5 ps against the sweep, so `code_glitches` was 4.

Two inverters now sit ahead of each gate, the first with 0.5 um channels, and delay a new code until the gate has closed. On the same bench every glitch cycle now matches the sweep within 0.05 ps at typical, and `code_glitches` is 0 at all three corners. At slow a cycle that follows a change of many bits still differs from the sweep by up to 0.56 ps, about an eighth of a step, and the sweep shows the same offset after its large code changes, which points to settling rather than to the hold path.
