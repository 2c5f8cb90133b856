# The balance search's first step is read before acquisition ends

In the model bench's run at typical (`signoff sim ... model --corner typical`, after the pump
window fix), the band search ended in band 3, whose 8.0 GHz point is at vctrl 0.73 V, with vctrl
preset at vmid (0.60 V). At the pump's enable the phase error was large, and the pump's first
cycles (code 2, 150 uA, about 1.5 V across the filter resistor) lifted vctrl to 1.16 V, past the
top of the tuning window, where the model holds the tuning flat. The loop came back to 0.72 V by
16.28 us, 1.25 us after the enable, with the oscillator still 7 MHz low and vctrl still moving.
The logic read `lead` for the first balance step (code 0) there and found it low, although the
settled loop at code 0 balances 6.9 ps late of the flop. Every later step then kept its bit, the
search ended at code -1 instead of 13, and the balance residual is 7.6 ps. The loop had settled
by 16.8 us. Lock still came at 24.669 us.

In the same bench's earlier run, with an ideal pump that could drive vctrl past the supply, the
acquisition ended sooner and the search found code 13 (0.07 ps). At slow the search ended two
codes low (1.5 ps), and at fast one code low (0.93 ps).

Cause: the wait before the first balance step does not cover the acquisition after a band
search that ends far from the band's 8.0 GHz point, and the pump's kick at enable can push vctrl
outside the tuning window. The flat tuning outside the window is the model's assumption (the vco
bench sweeps 0.25 to 0.95 V only), and it makes the return slower than a real varactor would.

Not fixed. A longer acquisition before the first balance step (the lock time has about 5 us to
spare), or a first step that waits for `lead` to hold steady, would remove it in the logic.
The vco bench's sweep could also reach the pump's output window, so that the model need not
assume the tuning outside 0.3 to 0.9 V.
