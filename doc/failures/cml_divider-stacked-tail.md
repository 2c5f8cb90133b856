# CML divider with a stacked tail

The first divider stacked a mirrored tail device, a clock pair and the data and hold pairs under 400 ohm rsil loads. At 1.2 V the stack left the tail near 0.09 V, in triode, and each latch drew about half its design current. The loop gain of the hold pair stayed near 0.7, so the divider never left its balanced state and passed only the 8 GHz feedthrough. Wider devices and a clock common mode near 0.7 VDD raised the tail to about 0.2 V but still gave only 0.27 V of output swing, and the 4 GHz copy of the cell failed.

The clock devices are now the latch tails themselves. Their gates are AC-coupled from the input and biased from the ibias diode through rsil, so they mirror the 50 uA reference at eight times and leave the data pairs about 0.4 V of headroom. This latch divides from 7.2 to 8.8 GHz at every corner on the schematic.
