# Pulse landing read from the peak on the time grid

The pulse bench took the landing of each injection pulse from the time of its peak at `inj`. That time is a sample of the transient, so it falls on the 2.5 ps grid and added up to 1.25 ps of error to every reading. The per-pulse landing seemed to wander by 0.3 ps after lock, the response to a 5 ps step looked like a partial correction followed by an irregular creep, and the single-decay fit missed by about 0.5 ps rms, so beta was printed as nan.

The landing is now read against the edges of the source, which are exact, and the delay from edge to pulse centre holds to within 0.03 ps. Read this way, the response to the step at typical is a clean geometric decay (fit misfit 0.004 ps rms), and the first pulse removes nearly the same share as the later ones. The creep and the irregularity that were blamed on the varactor gate bias came from the reading, not from the oscillator.
