# Loop filter sized for Icp while the detector gives three times that

The filter (10 kohm, 19 pF, 1.7 pF) was sized for a detector gain of Icp, and the model bench
computed the loop gain with Icp alone. The pfd bench gives a net charge slope at the balance code
of about 3.3 Icp, because the PFD's short pulses are not square at the pump's switches (failure
note on the pump's net charge gain), so the circuit's loop crosses unity near 8 MHz while the
model's figures showed 3.2 to 3.3 MHz.

The model bench now runs the pfd bench's balance search with vctrl and the pump code held where
the band reaches 8.0 GHz, and uses the slope at the found code as the detector gain. In
development `signoff sim` runs of the model bench on the schematic:

| corner | slope (fC/ps) | over Icp | bandwidth (MHz) | phase margin (deg) |
|---|---|---|---|---|
| typical | 0.326 | 3.29 | 8.21 | 43.9 |
| slow | 0.246 | 3.83 | 8.30 | 31.9 |
| fast | 0.467 | 3.11 | 8.65 | 52.1 |

Earlier attempts to bring the slope itself to Icp are in the note on the pump's net charge gain.
Two filters sized for the slope have been tried in development `signoff sim` runs on the
schematic, with the model's behavioural pump scaled by the measured slope over Icp (with Icp
alone the model's typical lock run did not lock):

| filter | bandwidth (MHz) | phase margin (deg) | lock bench |
|---|---|---|---|
| 3 kohm (two three-unit strings), 63.3 pF, 5.67 pF | 3.18, 3.71, 3.14 | 57.6, 50.8, 55.7 | typical: settling moved 0.053 ps in its fourth 100 ns against 0.05, not locked |
| 2.5 kohm (four five-unit strings), 73 pF, 3.9 pF | 2.87, 3.57, 2.82 | 63.7, 63.0, 57.7 | typical locked with six drift spans; slow 10.31 ps against 10 |

Figures are typical, slow and fast. With the second filter the model's loop in the band the logic
picked at typical (band 3, code 2, slope 0.462 fC/ps) crossed at 2.66 MHz with 63.1 degrees, and
the lock times were 25.69, 25.69 and 25.70 us. The lock bench, with its settling run allowed six
100 ns checks in place of four, locked at typical: the settling run moved 0.110, 0.105, 0.079,
0.055, 0.062 and 0.040 ps, then the transistor run settled 2.98 ps from the pulse with a
-51.6 dBc spur and 12.62 mW. At fast the settling run settled at its first check, but the
correction was judged wrong (static error 3.11 ps, spur -49.8 dBc). At slow the settling run moved
0.42, 0.66, 0.46, 0.37, 0.32 and 0.28 ps and had not settled, and the transistor run started from
it gave a static error of 10.31 ps and a -18.6 dBc spur, where main's gives 6.59 ps (also not in
lock). The static error row is met at slow on main, so this filter is not on main.

Cause: after the enable the pump loop and the injection form a type-I loop, since the injection
turns a frequency offset into a static phase. Its time constant is the filter's whole capacitance
over the detector gain times the injection's phase per volt. With the crossing and the zero fixed,
capacitance over gain goes as 1/(crossing x zero), so a loop at 3 MHz settles about three times
slower than the circuit's old 8 MHz loop, and slowest at slow, where β is smallest. Plots of the
settling runs' cycle means show zero still ramping down linearly at the end at typical and slow:
the run starts 0.2 to 0.6 mV of vctrl from where it settles.

To try next: start the settling run nearer its settled vctrl (the balance run's charge over the pump's
slope near balance, not the trim run's), or give it more checks where the CPU allows, before the
filter goes to main.
