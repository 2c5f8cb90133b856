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
Two filters sized for the slope were tried in development `signoff sim` runs on the schematic,
with the model's behavioural pump scaled by the measured slope over Icp (with Icp alone the
model's typical lock run did not lock):

| filter | bandwidth (MHz) | phase margin (deg) | lock bench |
|---|---|---|---|
| 3 kohm (two three-unit strings), 63.3 pF, 5.67 pF | 3.18, 3.71, 3.14 | 57.6, 50.8, 55.7 | typical: settling moved 0.053 ps in its fourth 100 ns against 0.05, not locked |
| 2.5 kohm (four five-unit strings), 73 pF, 3.9 pF | 2.87, 3.57, 2.82 | 63.7, 63.0, 57.7 | typical locked with six drift spans; slow 10.31 ps against 10 |

Figures are typical, slow and fast. The second filter is kept. The model bench of commit d5086c6
gives the same figures as the development runs, and in the band the logic picked at typical
(band 3, code 2, slope 0.462 fC/ps) it crosses at 2.66 MHz with 63.1 degrees.

Cause of the slower settling: after the enable the pump loop and the injection form a type-I
loop, since the injection turns a frequency offset into a static phase. Its time constant is the
filter's whole capacitance over the detector gain times the injection's phase per volt. With the
crossing and the zero fixed, capacitance over gain goes as 1/(crossing x zero), so a loop at
3 MHz settles about three times slower than the circuit's old 8 MHz loop, and slowest at slow,
where β is smallest. The balance runs also read the pump's charge before it had drifted, so the
settling run started two to six balance units from where it settles (note on the balance runs'
read). With one longer balance run the lock bench gives:

| figure (lock bench, `signoff sim` of commit 22b2d5c) | typical | slow | fast |
|---|---|---|---|
| settling run's moves over its checks (ps) | 0.198, 0.089, 0.066, 0.036 | 0.77, 0.58, 0.39, 0.29, 0.25, 0.23 | 0.084, 0.009 |
| settled | 1, at 399 ns | 0 | 1, at 199 ns |
| transistor run: count, correction | 1, 1 | 1, 0 | 1, 0 |
| static error (ps), spur (dBc) | 3.34, -52.8 | 9.63, -17.9 | 2.92, -49.8 |
| bench CPU (min) | 48 | 47 | 45 |

The loop locks at typical, where its static error, spur and power are met, and the lock rows
that the old filter met stay met in these runs. Slow and fast stay unmet as before (pending list). The slow
corner's static error went from 6.59 to 9.63 ps, still inside 10 ps but from a run that is not in
lock. What remains is the slow corner's settling: raising the loop's gain near balance in the PFD
and pump, or a pump whose net charge does not drift after the enable.
