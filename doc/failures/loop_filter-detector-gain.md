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
A filter scaled by 3/10 in impedance (3 kohm as two three-unit strings in parallel, 63.3 pF,
5.67 pF) keeps the old loop's shape with a gain of 3.33 Icp. In development runs it gave 3.18,
3.71 and 3.14 MHz with 57.6, 50.8 and 55.7 degrees, and the model's lock run locked at 25.69 and
25.70 us at slow and fast once its behavioural pump was scaled by the measured ratio. The lock
bench at typical with that filter counted and corrected right (static error 2.70 ps, spur
-50.2 dBc), but its settling run moved 0.053 ps in its last 100 ns against 0.05, because the
larger capacitors slow the type-I mode of the injection and pump loops. The filter is not on
main until the settling holds.
