# canlock datasheet

canlock multiplies a 250 MHz reference by 32 in an 8 GHz LC oscillator that is injection-locked to
the reference on every cycle, and delivers a 4.0 GHz CMOS core clock. A charge-pump loop through a
CML and TSPC divider chain keeps the oscillator's free-running frequency inside the lock range, and
a 6-bit trim sets the injection delay so that each pulse lands on a zero crossing of the tank.

Every figure here comes from a `signoff sim` run of the named bench on the schematic (hand-written
SPICE with junction areas and estimated wire loads, no extracted layout). Corners are typical (tt,
1.2 V, 25 C, coil Q 11), slow (ss, 1.14 V, 125 C, coil Q 10) and fast (ff, 1.26 V, -40 C, coil Q 12).
Bandwidth, phase margin and lock time come from the behavioural loop model (`model` bench), whose
parameters come from block benches run on the schematic at the same corner. The noise budget
(jitter) and the VCO core layout are not built yet. The lock bench's settling run uses a
behavioural oscillator and dividers (`model/oscillator.va`) fitted at each corner.

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.2 V ± 5 % |
| temperature | -40 to 125 C |
| reference | 250 MHz, 0.8 Vpp sine through 50 ohm, AC-coupled |
| oscillator | 8.0 GHz, N = 32 |
| output | 4.0 GHz CMOS (`clk_out`), load one `sg13g2_buf_16` and 100 fF |

## Whole loop

The lock bench is the specification's two-run form. Its figures come from the CI-like run of
commit f1d5569 (CI's steps on a fresh clone, `signoff run` with the three corners side by side),
on the schematic, with the PFD of the shared reset and sense latches. They are the figures of the
CI-like run of 0fdcb85, except the fast count (and with it `locked`), which that run's bench took from one reference
edge to the next and so found 2 fb edges in one cycle and none in the next (failure note on the
lock count's window).

| figure | run | typical | slow | fast | limit |
|---|---|---|---|---|---|
| band, pump code (the logic's per-band table) | block benches | 4, 1 | 4, 1 | 4, 1 | |
| delay code kept, correction from reset code 32 | settling (trim) | 35, +3 | 27, -5 | 33, +1 | |
| `lead` at the kept code and at its neighbour | settling (trim) | 0 and 1 | 0 and 1 | 0 and 1 | must differ |
| balance code: pfd bench, first in the loop, kept | settling (balance runs) | -14, -75, -66 | -36, -105, -91 | -7, -51, -46 | |
| pump's net charge a cycle at the kept code (fC) | settling (balance runs) | -0.068 | -0.054 | -0.079 | within half a unit (0.040, 0.026, 0.061) |
| kick of the pump's enable, kept balance run (fC) | settling (balance runs) | 3.07 | 2.49 | 3.58 | |
| settled (static error moves under 0.05 ps in 100 ns) | settling | 1, at 399 ns | 0 | 1, at 299 ns | 1 |
| static error moved in the last 100 ns (ps) | settling | 0.040 | 0.99 | 0.043 | 0.05 |
| static error in the settling run (ps) | settling | 6.55 | 2.87 | 9.08 | |
| right count (fb, fbq, 32 tank cycles) | transistor | 1 | 1 | 1 | 1 |
| right correction | transistor | 1 | 0 | 1 | 1 |
| static error where its own loop settles (ps) | transistor | 4.02 | 21.6 | 9.86 | at most 10 |
| reference spur (dBc) | transistor | -54.9 | -21.1 | -38.3 | at most -40 |
| supply power (mW) | transistor | 12.62 | 8.96 | 16.80 | at most 35 |
| locked | both | 1 | 0 | 1 | 1 |
| bench CPU (min) | all | 34 | 30 | 34 | |

The bench first runs, at its own corner, the block benches that set its presets: the vco bench's
band at 8.0 GHz and the tuning fit through it, the divider chain's delays, the delay line's ends,
the filter values, the pulse bench's β, landing offset and pulse shape, the pfd bench's balance
search, and the pump's current. Then:

1. Settling run, trim part (behavioural oscillator and dividers, every other block transistors):
   pump held, injection on, vctrl at the fit's 8.0 GHz. The delay code walks one step every 12
   cycles toward the `lead` change, as the logic's trim does, and keeps the code one step past
   it. The pump is then enabled for a segment at that code and one at the code before, which
   gives the pump's net charge a cycle against the fb offset.
2. Balance runs (same circuit, 8 cycles held, then 12 with the pump on, from the held state):
   the balance code moves by the pump's net charge a cycle over the trim's unit charge until the
   charge is within half a unit, at most three runs. Each run also reads the kick that enabling
   the pump puts into the filter (the charge over the enable's cycle and the next three, less
   four cycles of the net charge at its end).
3. Settling run, both loops: the filter starts where the pump's net charge is zero (the kept
   balance run's charge over the pump's slope near balance on the pfd bench), lowered by that
   run's kick so that the enable brings it there, with a 20 ps phase error. The pump is held for
   32 cycles and enabled in the quiet time before a reference edge; both loops then run, checked
   every 100 ns until the static error moves less than 0.05 ps, at most four checks.
4. Transistor run: the whole transistor loop from the settling run's filter nodes, lowered by the
   kick read in the settling run, and codes. The dividers leave reset at 4 ns, the reference is
   aligned at 10 ns to the running tank with a 5 ps phase step, and pump and injection start at
   14 ns for ten reference cycles at a 2.5 ps step limit. Its operating point is found with the
   filter free first, and with the filter held at its settled values if that fails. For each
   start a DC operating point (`op`) of the same circuit is run first and its node voltages are
   given to the transient as nodesets, because at fast the transient's own steppings found no
   operating point with this PFD while `op` did. It reports the count, the correction (the
   tank's moves toward its lock point and the pump's sign), and where its own loop settles: the
   tank's offset from the pulse plus the pump's net charge a cycle over its slope at the balance
   code on the pfd bench, over the last five cycles. The spur is the sideband of
   `clk_out` over those cycles, scaled up where the settled offset is larger than the run's.

![Settling run at typical](lock_transient.png)

The CI-like run took 35 minutes for every bench of `signoff run` side by side on 8 cores (43
minutes for all of CI's steps). Every transistor run found its operating point from the DC
operating point's nodesets, at slow with the filter free and at typical and fast with the filter
held after the free start failed.

At typical the loop locks. The settling run settles at its fourth check, 399 ns after the pump
is enabled. The transistor run counts right and corrects, and its loop settles 4.02 ps from the
pulse (tank -0.49 ps, pump -3.53 ps), where the spur is -54.9 dBc. At fast the settling run
settles at 299 ns, and the transistor run corrects and settles 9.86 ps from the pulse (tank
-14.7 ps, pump 4.8 ps), inside the 10 ps row but with the spur at -38.3 dBc. Its fb sits 11.6 ps
from the settling run's balance point (the fit error). At slow the settling run moves by 1.28,
2.26, 1.35 and 0.99 ps over its four checks, and the transistor run started from it puts its
first cycles' pump charge (-2.41 fC) against fb's offset, so it corrects with the wrong sign and
settles 21.6 ps off (tank 13.0 ps, pump 8.7 ps).

## Loop model (model bench)

The whole loop is modelled in ngspice at each corner. The oscillator is a Verilog-A module
(`model/loop_oscillator.va`) whose state is its excess phase against 32 times the reference, with
each band's tuning fitted to the vco bench. The PFD, sign flop and window samplers are XSPICE
digital parts with their delays set, the pump is a behavioural current with its offset at code 0
and its balance unit from the pfd bench's pieces, and the filter is the kit's own `loop_filter`.
The control logic runs in Verilator through `d_cosim`. The pump loop's gain (injection off) comes
from an `.ac` run of the filter at the band that reaches 8.0 GHz, with the code that the logic's
table gives that band. Figures from one `signoff sim signoff/canlock.toml model --corner CORNER`
run at each corner of the commit that took β, the landing offset and the divider delays from the
benches at the corner (model, blocks measured on the schematic).

| figure | typical | slow | fast | limit |
|---|---|---|---|---|
| band at 8.0 GHz, Kvco there (MHz/V) | 4, 722 | 4, 853 | 4, 670 | |
| pump code from the table, its current (uA) | 1, 100.5 | 1, 65.2 | 1, 152.3 | |
| unity-gain frequency (MHz) | 3.23 | 3.34 | 3.36 | 2 to 4 |
| phase margin (deg) | 57.1 | 51.9 | 56.0 | at least 50 |
| lock time from reset release, enable write included (us) | 25.69 | 25.69 | 25.70 | at most 30 |
| β, landing offset (ps), from the pulse bench | 0.250, -7.25 | 0.133, -3.15 | 0.392, -9.41 | |
| tank to fb and to fbq (ps), from the divider bench | 460, 596 | 632, 822 | 344, 445 | |
| band, trim and balance codes at lock | 3, 41, 14 | 4, 35, 16 | 4, 24, 9 | |
| balance residual the model's search leaves (ps) | -0.46 | -1.84 | 0.93 | |

The lock time is nearly the same at every corner because every wait in the logic is a fixed
count of cycles. At typical the search picked band 3, whose count at mid-rail (253.3) was nearer
256 than band 4's (258.9). The model's lock run takes β, the landing offset and the divider
delays from the pulse and divider benches that the same script runs at the corner. Its sign flop
decides at zero phase error, while the transistor flop decides 5.6 to 12.1 ps late with the
window's edges about it (pfd bench), so the model's window sits about the wrong point (listed in
`signoff/pending`).

## Control logic (logic bench)

`canlock_control` runs at 125 MHz and holds the sequencer, band search, both trims, lock and
loss detection, two watchdogs and the register block on SPI. Its sequence, registers and
clock-domain crossings are in `doc/control_logic.md`. Its bench (`logic`, Verilator) closes the
loop around a SystemVerilog loop model at typical figures and judged twelve cases, and the Icarus
reset test checked every output at 4,463 clock edges after reset release. One run of
`signoff sim signoff/canlock.toml logic` printed `failures = 0` and `reset_unknowns = 0`.

| case | result |
|---|---|
| normal lock, pump mismatch +3 %, 0, -3 % | locked 23.86 us after the enable write, static error 1.3 to 2.3 ps |
| 8.0 GHz between bands 0 and 1 | locked 28.08 us after the enable write (fourth count window) |
| slipping loop, `fbq` held from reset, band range short of 8.0 GHz | lost or calibration failed, as required |
| reference stopped while locked | `locked` fell within 89 ns |
| temperature and supply ramp after lock | held by the retrim within 4.25 ps |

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
| up/down mismatch over 0.3 to 0.9 V (%) | 0.10 | 0.18 | 0.08 | at most 3 |
| worst of 10 mismatch samples (%) | 2.44 | 2.13 | 2.42 | at most 3 |
| pump current times filter resistance (V) | 1.005 | 0.977 | 1.046 | |
| net charge per cycle, 100 ps pulses (fC) | 0.42 | 0.70 | 1.09 | project row, at most 0.15 |
| leakage into vctrl with `cp_en` low, trim at 0, 127 and -128 (nA) | 0.003 | 0.52 | 0.007 | at most 2 at 125 C |

The balance trim is at code 0 in every figure. The slow and fast sample figures come from runs
before the trim was added.

The pump's balance trim adds a steady current into vctrl while `cp_en` is high. Its reference is
a copy of the up source, so a unit follows the pump current. At `icp` code 1 a unit is 0.80 ps
of Icp over a 4 ns reference cycle at all three corners (pfd and cp benches). The other `icp`
codes have not been run with the trim.

| port | function |
|---|---|
| `bal[7:0]` | balance code, two's complement with `bal7` as the sign; code c adds c units of about Icp/5000 into vctrl, so positive codes add current |
| `cp_en` | low forces the trim to code 0 internally and opens its output, so the trim puts nothing into vctrl |

## Dividers (divider bench)

| figure | typical | slow | fast |
|---|---|---|---|
| tank edge to `fb` (ps) | 460 | 632 | 344 |
| divides by 32 and 128 at 7.2, 8.0, 8.8 GHz | yes | yes | yes |
| `clk_out` toggles at 8.8 GHz input | yes | no | yes |
| chain power with `clk_out` buffer (mW) | 7.86 | 5.37 | 10.37 |

## Phase detector and balance trim (pfd bench)

Each side of the PFD sets an active-high state node through a PMOS stack on the falling edge of
its own input inverter, while the side is armed. Once both sides are set, both are disarmed, and
two inverters later an NMOS stack on each side resets both state nodes. Each side's reset stack is
built in both orders, so both pulses end alike whichever input came last. `up` and `dn` hang on a
buffer outside the reset loop. The set edge also sets a sense latch, which holds `up_s` or `dn_s`
high until a short clear pulse after the falling reference edge, and the sign flop and the two
window arbiters read only those sense outputs.

The bench drives the PFD through two inverter stages and the top level's input wires, and the
PFD drives the real charge pump and its bias into vctrl held at 0.6 V, with the sign flop and the
lock window as loads on the sense outputs. A test cycle is one 4 ns reference cycle. A staircase
of phase errors gives the pump's net charge in each cycle, a second run steps over the `lead` flip
in 0.25 ps steps both ways, and a third run reads the trim's steady current at every code with
the pump idle and `cp_en` high. Figures from one `signoff sim signoff/canlock.toml pfd --samples 0`
run at each corner on the schematic, at pump current code 1.

| figure | typical | slow | fast | limit |
|---|---|---|---|---|
| up/dn overlap at zero error (ps) | 69.1 | 95.0 | 50.9 | at most 100 |
| lower peak of up and dn at zero error (share of VDD) | 0.956 | 0.953 | 0.958 | project row, at least 0.9 |
| up crosses half supply after dn, zero error (ps) | 10.4 | 15.1 | 7.3 | |
| `lead` flip point (ps) | 8.13 | 12.13 | 5.63 | within ±1 |
| `lead` hysteresis (ps) | 0 | 0 | 0 | |
| late edge less the `lead` flip (ps) | 15.4 | 17.4 | 11.9 | project row, 12 to 18 |
| early edge less the `lead` flip (ps) | -14.6 | -16.6 | -12.1 | project row, -18 to -12 |
| pump balance less `lead` flip, code 0 (ps) | -6.30 | -11.39 | -2.76 | |
| balance code found by the search | -20 | -38 | -9 | |
| residual at that code (ps) | 0.05 | 0.23 | 0.28 | project row, within ±1.5 |
| balance step at that code (ps) | 0.33 | 0.36 | 0.34 | |
| largest balance step over all codes (ps) | 0.85 | 1.19 | 0.77 | project row, at most 1 |
| local charge slope at the found code (fC/ps) | 0.238 | 0.142 | 0.362 | |
| pump current Icp (uA) | 100.5 | 65.2 | 152.3 | |
| that slope over Icp | 2.37 | 2.18 | 2.38 | project rows, 0.9 to 1.1 |
| least and largest local slope over ±30 ps, over its mean | 0.48, 1.43 | 0.26, 1.50 | 0.61, 1.47 | project rows, 0.7 and 1.3 |
| trim unit (nA) | 20.07 | 13.04 | 30.49 | |
| trim range at the outer slope (ps) | -65.7 to 65.2 | -62.2 to 61.9 | -72.3 to 71.7 | |
| bench CPU, three corners and a lock run side by side (s) | 294 | 304 | 287 | |

`lead` high means `fb` is late of the sign flop's decision point. The search sets the bits of
`bal` from the MSB down and keeps a bit when `lead` is high, because a higher code adds current
into vctrl and moves the balance point earlier. The bench takes the loop as settled at the
pump's balance point for each code, from the staircase's net charge and the trim current, so it
needs no closed loop. It still drives `ref` and `fb` through two bench inverters rather than the
shaper's and divider's output stages, and reads the residual from the code-0 staircase and the
trim currents (design review R27, R40).

The reset reaches the rail at zero error, and the dip of the net charge near balance that made
the balance step exceed 1 ps at every corner is gone. The slope peaks at balance instead, at 2.2
to 2.4 times Icp, because the PFD's short pulses are not square at the pump's switches (failure
note on the pump's net charge gain). The pump is a later part of the phase detector issue. At
slow the largest balance step, 1.19 ps, lies on one 1 ps step of the staircase that rises by
only 0.034 fC; single steps scatter by up to 0.03 fC between runs that change no pump node, so
that figure rests on the staircase's resolution.

The window's two arbiters sit on the sense outputs, so the window is centred on the sign flop's
decision point. Its capacitors were set apart for this PFD (failure note on the window retune).
The late edge at fast misses 12 ps by 0.1 ps, and it spreads 5.5 ps over the corners against the
6 ps that the rows allow, on the bench's 1 ps steps. The first bench read the early edge on the
negated phase error (design review R25).

On the ten fixed-seed mismatch samples at typical (`signoff sim ... pfd --corner typical
--samples 10`, schematic), the untrimmed balance less the `lead` flip has a mean of -6.4 ps and a
standard deviation of 6.5 ps (-14.0 to 4.8 ps), and the search ends on codes -38 to 17.

| figure over the ten samples | least | greatest | limit |
|---|---|---|---|
| pump balance less `lead` flip, code 0 (ps) | -14.0 | 4.8 | |
| `lead` flip point (ps) | -8.9 | 17.4 | |
| late edge less the `lead` flip (ps) | 9.1 | 19.6 | project row, 12 to 18 |
| early edge less the `lead` flip (ps) | -22.9 | -11.9 | project row, -18 to -12 |
| residual at the found code (ps) | 0.01 | 0.30 | project row, within ±1.5 |
| balance step at the found code (ps) | 0.26 | 0.55 | |
| largest balance step over all codes (ps) | 0.74 | 1.02 | |

The window edges spread by 3.4 ps (late) and 3.7 ps (early) one sigma over the samples, against
the 1 ps aimed at (design review R41), so the sample rows stand in `signoff/pending`.
