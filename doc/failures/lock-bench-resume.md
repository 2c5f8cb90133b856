# Lock bench control script misread as failures

The lock bench pauses its transient with `stop when` to read the fb-to-ref offset and change the
trim code. ngspice prints "Too many iterations without convergence" and "simulation interrupted"
at every such pause, even though `resume` then carries on to the end, so the runner first failed
every run. A `>` in a nutmeg `let` also redirected output to a file instead of comparing.

The runner now accepts exactly those two lines when the caller says its deck pauses, and the lock
bench checks that the saved waveforms reach the end of the schedule. Comparisons use `gt`.
