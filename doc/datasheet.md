# canlock datasheet

canlock multiplies a 250 MHz reference by 32 in an 8 GHz LC oscillator that is injection-locked to
the reference on every cycle, and delivers a 4.0 GHz CMOS core clock. A charge-pump loop through a
CML and TSPC divider chain keeps the oscillator's free-running frequency inside the lock range, and
a 6-bit trim sets the injection delay so that each pulse lands on a zero crossing of the tank.

Every figure here comes from a `signoff sim` run of the named bench on the schematic (hand-written
SPICE with junction areas and estimated wire loads, no extracted layout). Corners are typical (tt,
1.2 V, 25 C, coil Q 11), slow (ss, 1.14 V, 125 C, coil Q 10) and fast (ff, 1.26 V, -40 C, coil Q 12).
The behavioural model, the control logic and the VCO core layout are not built yet, so bandwidth,
phase margin, jitter and lock time have no figures.

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.2 V ± 5 % |
| temperature | -40 to 125 C |
| reference | 250 MHz, 0.8 Vpp sine through 50 ohm, AC-coupled |
| oscillator | 8.0 GHz, N = 32 |
| output | 4.0 GHz CMOS (`clk_out`), load one `sg13g2_buf_16` and 100 fF |

## Whole loop

Figures from one `signoff sim signoff/canlock.toml lock --corner typical` run on the schematic,
504 ns of simulated time in about 63 CPU minutes.

| figure | typical | limit |
|---|---|---|
| locked | 0 | 1 |
| part 1 settling, pump alone (ns) | 103 | |
| fb-to-ref offset at the reset code 32, pump held (ps) | -8.4 | |
| trim correction (codes), code used | +3, 36 | |
| `lead` at code 35 and at 36 | 0 and 1 | must differ |
| static error after trim (ps) | 21.3 | at most 10 |
| change of static error over the last 100 ns (ps) | 7.4 | at most 0.5 in the lock rule |
| fb-to-ref wander over the last 32 cycles (ps) | 5.1 | at most 1 in the lock rule |
| reference spur at 4.0 GHz (dBc) | -36.7 | at most -40 |
| oscillator over the last 32 cycles (GHz) | 7.99945 | |
| supply power in the loop (mW) | 12.5 | at most 35 |

With the pump alone (part 1) the loop settles within 103 ns, but the PFD and pump balance with
`fb` 18 ps early. The trim, done with the pump held, cannot see that offset. At the start of part
3 the bench's vctrl preset charge (30 fC over 10 ns) flows through the filter resistor and lifts
vctrl by 12 mV for a few tens of nanoseconds, so the oscillator runs fast by several MHz, beyond
the injection lock range, and slips to the neighbouring lock point 62.5 ps away. The loop then
heads for a static error near 21 ps on the type-I time constant and has not settled by the end of
the run. Inside the loop the pulse pulls about 10 % of the phase error a cycle, against 25 % on
the pulse bench.

![Lock transient at typical](lock_transient.png)

The lock bench runs the whole transistor loop in one transient at a 2.5 ps step limit. The
dividers leave reset at 12 ns and the reference phase is moved onto the first `fb` edges. Then:

1. Part 1, 130 ns: pump on, injection off, from the vctrl at which the vco bench's band reaches
   8.0 GHz at that corner.
2. Part 2, 20 cycles: pump held, injection on at the trim register's reset code (32). The fb-to-ref
   offset at the PFD, over the step of the delay bench, gives the trim correction.
3. 8 cycles at the corrected code, then 8 cycles at the neighbour in the direction that `lead`
   gives. The run uses the neighbour, one code past the sign change, as the trim logic would.
4. Part 3, 50 cycles: both loops on, from a 20 ps step of the reference phase. vctrl is first
   moved to the value at which the pump would hold the measured offset, from the pulse bench's
   β and the vco bench's Kvco, so the slow type-I settling is not left in the run.

The run is locked when the fb-to-ref offset stays within 1 ps of its mean over the last 32 cycles,
`fb` and `fbq` count 32 and 8 edges over them with the oscillator at 8.0 GHz within 100 ppm, and
the static error moves by less than 0.5 ps over the last 100 ns. The parts are shorter than the
plan's (250 ns, 30 cycles and 100 cycles), because the whole loop costs about 6 CPU seconds a
nanosecond of simulated time.

## Oscillator (vco bench)

| figure | typical | slow | fast | limit |
|---|---|---|---|---|
| lowest frequency, band 0 (GHz) | 7.298 | 7.101 | 7.363 | at most 7.8 |
| highest frequency, band 7 (GHz) | 8.795 | 8.782 | 8.674 | at least 8.2 |
| smallest band overlap (% of step) | 81.5 | 51.0 | 107.3 | at least 30 |
| band at 8.0 GHz, vctrl there | 4, 0.474 V | 4, 0.576 V | 4, 0.552 V | |
| Kvco at 8.0 GHz, band 4 (MHz/V) | 722 | 853 | 670 | |
| core power (mW) | 3.77 | 2.98 | 4.82 | |

![VCO tuning curves](tuning_curves.png)

## Injection path (delay and pulse benches)

| figure | typical | slow | fast | limit |
|---|---|---|---|---|
| largest trim step (ps) | 3.22 | 4.49 | 2.79 | at most 5 |
| smallest trim step (ps) | 2.24 | 2.72 | 2.26 | at least 0 |
| mean trim step (ps) | 2.99 | 4.10 | 2.34 | |
| trim range (ps) | 188.5 | 258.2 | 147.6 | at least 125 |
| pulses moved by a code change after an edge | 0 | 0 | 0 | 0 |
| pulse width at the pair's gate, pulse bench (ps) | 41.9 | 59.6 | 31.3 | at most 62 |
| β, share of a 5 ps step removed by one pulse, pulse bench | 0.251 | 0.133 | 0.392 | project rows, 0.15 to 0.25 |
| injection pair overdrive at the crossing, pulse bench (mV) | 284 | 211 | 369 | project row, at least 150 |

## Charge pump and bias (cp bench)

| figure | typical | slow | fast | limit |
|---|---|---|---|---|
| up/down mismatch over 0.3 to 0.9 V (%) | 0.05 | 0.05 | 0.05 | at most 3 |
| worst of 10 mismatch samples (%) | 2.33 | 2.13 | 2.42 | at most 3 |
| net charge per cycle, 100 ps pulses (fC) | 0.78 | 1.04 | 1.03 | project row, at most 0.15 |

## Dividers (divider bench)

| figure | typical | slow | fast |
|---|---|---|---|
| tank edge to `fb` (ps) | 460 | 632 | 344 |
| divides by 32 and 128 at 7.2, 8.0, 8.8 GHz | yes | yes | yes |
| `clk_out` toggles at 8.8 GHz input | yes | no | yes |
| chain power with `clk_out` buffer (mW) | 7.86 | 5.37 | 10.37 |

## Phase detector (pfd bench)

| figure | typical | slow | fast | limit |
|---|---|---|---|---|
| up/dn overlap at zero error (ps) | 75.6 | no figure | 53.8 | at most 100 |
| `lead` flip point (ps) | 2.5 | no figure | 2.5 | within ±1 |

At slow the pfd bench stops because `lead` does not reach a logic level within its 1 ns test
cycle, so the slow column has no figures.
