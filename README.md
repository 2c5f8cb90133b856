# canlock

canlock is an 8 GHz pulsed-injection-locked LC clock multiplier for IHP SG13G2 (1.2 V). It takes a
250 MHz reference, multiplies it by 32 in an NMOS cross-coupled LC oscillator and delivers a
4.0 GHz core clock. Each shaped reference edge is delayed by a 6-bit trim and turned into a short
pulse that shorts the tank through an NMOS pair, so the oscillator phase is pulled to the reference
on every cycle and its own noise is suppressed inside the injection bandwidth. A charge-pump loop
through the dividers keeps the free-running frequency inside the lock range.

```
ref_in -> reference_shaper -+-> injection_delay -> pulse_gate -> inj --+
 250 MHz                    |    trim[5:0]          inj_en             v
                            +-> pfd -> charge_pump -> loop_filter -> vctrl -> vco_core <-> coil
                            |    ^  |   cp_en, preset, icp[1:0]      band[2:0]   | 8 GHz
                            |    |  +-> sign_flop -> lead                        v
                            |    |  +-> lock_window -> early, late   cml_divider -> cml_divider
                            |    |                                   | 4 GHz        | 2 GHz
                            |    |                     cml_to_cmos -> clk_out    cml_to_cmos
                            |    +-- fb 250 MHz <- tspc_divider x3 <-------------+
                            |            +-> tspc_divider x2 -> fbq 62.5 MHz
                            +-> tspc_divider -> clk 125 MHz (control logic)
bias -> VCO, divider and pump currents, vmid
```

## Results

Figures from `signoff sim` runs of each bench on the schematic (no layout is extracted yet).
The full tables, with the runs that made them, are in `doc/datasheet.md`.

| row | limit | typical | slow | fast | bench |
|---|---|---|---|---|---|
| lowest frequency (GHz) | at most 7.8 | 7.298 | 7.101 | 7.363 | vco |
| highest frequency (GHz) | at least 8.2 | 8.795 | 8.782 | 8.674 | vco |
| band overlap (% of step) | at least 30 | 81.5 | 51.0 | 107.3 | vco |
| largest trim step (ps) | at most 5 | 3.22 | 4.49 | 2.79 | delay |
| trim range (ps) | at least 125 | 188.5 | 258.2 | 147.6 | delay |
| pump mismatch, worst of 10 samples (%) | at most 3 | 2.33 | 2.13 | 2.42 | cp |
| loop locked (whole transistor loop) | 1 | 0, not met | no figure | not finished in this session | lock |
| static phase error after trim (ps) | at most 10 | 21.3, not met | | | lock |
| reference spur at 4.0 GHz (dBc) | at most -40 | -36.7, not met | | | lock |
| power in the loop run (mW) | at most 35 | 12.5 | | | lock |
| bandwidth, phase margin, jitter, lock time | | not built | | | model |

The lock figures at typical come from one `signoff sim signoff/canlock.toml lock --corner typical`
run (about 63 CPU minutes, 504 ns of simulated time). The same bench in a clean-clone run of
`.ci/run` gave 21.9 ps, -36.7 dBc and 12.5 mW at typical (3635 CPU seconds), with the later
pulse bench's β of 0.251 sizing the part 3 preset. At slow the loop run gives no figures, because
its operating point does not converge (see `doc/failures/lock-slow-operating-point.md`). The loop settles with the pump alone and the
trim finds the `lead` sign change, but the last part does not settle, so the loop is not yet
locked on transistors. The slow and fast columns of the lock bench come only from CI's
`signoff run`. Rows that are not met, and parts not built yet, are listed with their reasons in
`signoff/pending`.

## Using it

The project needs the `signoff` command, ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, and
Python 3 with NumPy. `signoff` is the sign-off tool of this project: only a run whose last line is
SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failures that are all listed in
`signoff/pending`.

| command | what it does |
|---|---|
| `make` | runs the whole transistor loop at the typical corner and prints its figures |
| `make test` | what CI runs: the tests of the measurement code, then `signoff run` on every configuration, then prints `signoff/pending` |
| `make bench BENCH=vco CORNER=slow` | one block bench at one corner |
| `make corners` | the loop at every corner, one after the other |

On a fresh machine `bash .ci/run` installs the Python packages and runs `make test`. CI takes
well over the 30 minutes it aims at, about 100 minutes, because the whole transistor loop runs for
about an hour at each corner and the slow corner runs to the bench's 90-minute time-out.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the loop top `canlock.sp` |
| `benches/` | ngspice benches and their Python measurement code |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, and planted faults under `tests/faults/` |
| `doc/` | datasheet, design review, loop budget and notes on design failures |
