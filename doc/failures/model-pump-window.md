# The model's pump drove vctrl to 2.8 V at fast

In the first whole run of the model bench at fast, the band search ended by switching from band 3
to band 4 in the cycle before the pump was enabled. The pump then saw nearly a whole reference
cycle of phase error, and 152 uA through the filter's 10 kohm lifted vctrl above 1 V within
10 ns. The model's pump was an ideal current, and the oscillator's cubic tuning fit, taken past
the vco bench's 0.3 to 0.9 V window, turned over and then went negative, so the loop ran away to
2.78 V and an oscillator at minus 8 GHz. Its fbq still toggled at 62.5 MHz, the count check
passed, and the logic raised `locked` at 24.777 us with the loop broken.

Fix in the model: each pump source now fades out over about 150 mV next to its rail (tanh of the
headroom), as the pump's transistors leave saturation, and the oscillator holds its tuning flat
outside the fitted window. The bench also prints vctrl and the oscillator's frequency at the lock
flag, so a lock flag over a broken loop shows.

Note for the design: Icp times R is about 1 V, so the pump's first cycles after enable swing
vctrl far beyond the tuning window whenever the phase error at enable is large. The lock still
comes, but the acquisition is rougher than the linear loop suggests.
