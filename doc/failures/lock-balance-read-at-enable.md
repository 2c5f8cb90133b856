# Balance point read right after the pump was enabled

The lock bench reads the pump's balance point in the loop from the fb offset and the net charge
a cycle over the last cycles of a short balance run. With the pump enabled at the start of that
run, the oscillator was still pulling in to the pulses and the balance trim's current was still
settling. The reading moved from 16 to 28 ps over the run's twelve cycles at typical, and codes
-84 and -83 read 30.4 and 23.9 ps, 6.5 ps apart for one trim unit of about 0.5 ps.

Each balance run now holds the pump for eight cycles, as the trim run does during its walk, then
runs it for twelve. At typical codes -90 and -88 then read 31.0 and 30.0 ps, 0.49 ps a code.
