# Loop with the PFD's sense outputs and the flat-β pulse gate

Two block changes were built and checked on their own benches, then run together in the lock
bench, and are not yet in the product because the loop lost its typical static error.

- Pulse gate with a thick-oxide stop stage and a 32 µm injection pair: β 0.224, 0.173 and 0.246
  at typical, slow and fast on the pulse bench (0.251, 0.133 and 0.392 now), overdrive 188, 184
  and 156 mV, width 34.6, 57.1 and 22.1 ps. The delay, vco and divider benches met their rows at
  every corner with it.
- The sign flop and both window samplers fed from matched sense inverters on the PFD's flag
  nodes, a 4 fF capacitor on the PFD's `fb` input to match the longer `ref_out` wire, matched
  sampler chains, and the pfd bench printing the early window edge with its sign (it had printed
  it negated, which hid that both first samplers fired near +29.5 ps). On the pfd bench `lead`
  flipped at 0, -1.6 and 0.75 ps (28.0, 39.5 and 20.9 now), the untrimmed balance moved to -5.9,
  -10.4 and -2.6 ps, the largest balance step fell to 0.83, 1.15 and 0.71 ps, and the window was
  centred on the flop with edges near ±10 ps. The reset overlap at slow rose from 90.5 to
  110.3 ps, past its 100 ps row, and one of the ten mismatch samples (sample 6) found no
  operating point in the bench's overlap run.

## Lock bench on both (`signoff sim` at each corner, schematic, corners side by side)

| figure | typical | slow | fast |
|---|---|---|---|
| settling run settled, check, drift (ps) | 1, second, 0.048 | 1, first, 0.014 | 0 (fb count wrong), 0.017 |
| static error in the settling run (ps) | 8.50 | 1.95 | 13.6 |
| transistor run count, correction | 1, 1 | 1, 0 | 0, 0 |
| tank offset, pump term, static error (ps) | -2.26, -12.9, 15.1 | 7.86, 10.9, 18.8 | 16.1, 58.6, 74.7 |
| fb in the transistor run less the settling run's balance (ps) | 11.1 | 16.5 | -29.8 |
| spur (dBc) | -46.1 | -18.0 | -26.7 |
| bench CPU (min) | 73 | 61 | 75 |

The settling runs now settle at typical and slow within two checks, because the balance sits
near the flop's decision point where the pump's charge slope is steep. At typical the loop
still locks, but the transistor run settles 15.1 ps from the pulse against 4.5 ps now, past the
10 ps limit. At every corner fb in the transistor run sits 11 to 30 ps from where the settling
run's PFD balanced, so the behavioural oscillator and dividers no longer stand for the
transistor tank and dividers to within the static error. That fit error is the next thing to
find, from the whole tank's free-running frequency and landing at the settled vctrl against
the fit, before the two block changes go into the loop.

Read afterwards from the same runs' transistor-run waveforms: before the pulses start (6 to
13.9 ns) the whole tank ran at 7.99879 GHz at typical and 7.99895 GHz at slow, within 0.4 MHz of
the fit at the vctrl it had, so the free-running frequency is not the error. At the pump's enable
vctrl fell by 4.5 mV at typical and 2.3 mV at slow against the filter's inner node, and at
typical it then rose by 9 mV over the ten cycles while the inner node stayed within 0.2 mV: the
pump's net charge in those cycles (about 1.5 fC a cycle) is what the pump term reads. The fb
edge sits about 11 ps away from the settling run's balance in the transistor loop. That sum
holds the pulse's timing, the tank's offset from the pulse (-2.3 ps over the transistor run's
last five cycles against -8.5 ps settled in the settling run) and the tank-to-fb delay. Read
from the waveforms of both runs over their last cycles, the pulse came 730 ps after `ref_out` in
both at typical (989 ps in both at slow), the tank sat 5.6 ps (typical) and 9.7 ps (slow) later
on the pulse in the transistor run, and fb came 5.0 and 7.0 ps later after the tank. The tank
term is still moving after ten cycles of pump charge. The delay term points at the divider
bench, whose `fb` carries only its 4 fF wire and the `fbq` divider: the PFD's `fb` input, and
now its 4 fF matching capacitor, load `fb` in the loop but not in the bench that the behavioural
divider's delay comes from. A development run of the divider bench at typical with 4 fF of MIM
and 2 fF of gate added on `fb` gave a tank-to-fb delay of 469.2 ps against 460.1 ps. The fix is
to load `fb` in the divider bench as the loop does.
