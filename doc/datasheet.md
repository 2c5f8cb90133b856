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

Only the three corners above have been run through the benches. At slow transistors, 1.14 V and
125 C with bcs passives, the second CML divider (the 4 GHz stage) does not divide when the VCO
core drives the divider chain, so fb is lost and the loop cannot lock there. This was seen in a
development run of the core and the transistor dividers, and no bench of the project covers it
yet. The other crossings of the supply, temperature and passive ranges have not been run.

## Whole loop

The lock bench is the specification's two-run form. Its figures come from one `signoff sim` run
at each corner of commit 22b2d5c on the schematic, with the loop filter sized for the detector's
gain (2.5 kohm, 73 pF, 3.9 pF).

| figure | run | typical | slow | fast | limit |
|---|---|---|---|---|---|
| band, pump code (the logic's per-band table) | block benches | 4, 1 | 4, 1 | 4, 1 | |
| delay code kept, correction from reset code 32 | settling (trim) | 35, +3 | 27, -5 | 33, +1 | |
| `lead` at the kept code and at its neighbour | settling (trim) | 0 and 1 | 0 and 1 | 0 and 1 | must differ |
| balance code: pfd bench, trim run's search, kept | settling (balance run) | 10, -85, -80 | 11, -128, -117 | 9, -61, -58 | |
| pump's net charge a cycle at the search's code, and left at the kept code (fC) | settling (balance run) | -0.307, 0.010 | -0.465, -0.007 | -0.284, 0.008 | |
| kick of the pump's enable (fC) | settling (balance run) | 4.22 | 4.74 | 4.75 | |
| settled (static error moves under 0.05 ps in 100 ns) | settling | 1, at 399 ns | 0 | 1, at 199 ns | 1 |
| static error moved in the last 100 ns (ps) | settling | 0.036 | 0.23 | 0.009 | 0.05 |
| static error in the settling run (ps) | settling | 7.32 | 1.33 | 9.63 | |
| right count (fb, fbq, 32 tank cycles) | transistor | 1 | 1 | 1 | 1 |
| right correction | transistor | 1 | 0 | 0 | 1 |
| static error before trim (ps) | block benches | 8.22 | 18.00 | 2.40 | reported |
| static error where its own loop settles (ps) | transistor | 3.34 | 9.63, not in lock | 2.92, not in lock | at most 10, in lock |
| reference spur (dBc) | transistor | -52.8 | -17.9, not in lock | -49.8, not in lock | at most -40, in lock |
| supply power (mW) | transistor | 12.62 | 8.98 | 16.79 | at most 35 |
| locked | both | 1 | 0 | 0 | 1 |
| bench CPU (min) | all | 48 | 47 | 45 | |

The bench first runs, at its own corner, the block benches that set its presets: the vco bench's
band at 8.0 GHz and the tuning fit through it, the divider chain's delays, the delay line's ends,
the filter values, the pulse bench's β, landing offset and pulse shape, the pfd bench's balance
search, and the pump's current. Then:

1. Settling run, trim part (behavioural oscillator and dividers, every other block transistors):
   pump held, injection on, vctrl at the fit's 8.0 GHz. The delay code walks one step every 12
   cycles toward the `lead` change, as the logic's trim does, and keeps the code one step past
   it. The pump is then enabled for a segment at that code and one at the code before, which
   gives the pump's net charge a cycle against the fb offset.
2. Balance run (same circuit, 8 cycles held, then 40 with the pump on, from the held state) at
   the code that the trim run's search gives: the kept code moves from it by the pump's net
   charge a cycle over its last six cycles over the trim's unit charge. The run is 40 cycles
   long because the pump's net charge keeps falling for about 200 ns after the enable (failure
   note on the balance runs' read). It also reads the kick that enabling the pump puts into the
   filter (the charge over the enable's cycle and the next three, less four cycles of the net
   charge at its end).
3. Settling run, both loops: the filter starts where fb sat at the balance run's read, moved by
   the charge left at the kept code over the trim run's slope, and lowered by that run's kick so
   that the enable brings it there, with a 20 ps phase error. The pump is held for 32 cycles and
   enabled in the quiet time before a reference edge; both loops then run, checked every 100 ns
   until the static error moves less than 0.05 ps, at most six checks.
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

The runs took 45 to 48 CPU minutes a corner, with development runs of other benches sharing the 8
cores. The transistor runs started with the filter free at slow and fast and held at typical, where the
free start failed. At typical and slow the transient's operating point came from the nodesets of
a DC operating point, and at fast, where that DC run found none, from the transient's own
steppings.

The static error before trim is computed by the bench from the block benches (the sign flop's
offset and the untrimmed pump balance against the delay at its reset code). At slow and fast the
static error and spur come from transistor runs that are not in lock, so they do not show the
in-lock figures that the limits ask for.

At typical the loop locks. The settling run moves 0.198, 0.089, 0.066 and 0.036 ps over its
checks and settles at the fourth, 399 ns after the pump is enabled. The transistor run counts
right and corrects, and its loop settles 3.34 ps from the pulse (tank 1.60 ps, pump -4.95 ps),
where the spur is -52.8 dBc. At fast the settling run settles at its second check, 199 ns after
the enable, and the transistor run settles 2.92 ps from the pulse (tank -0.18 ps, pump 3.10 ps)
with the spur at -49.8 dBc. Its tank's moves shrink from the step (4.84 ps in the first cycle,
0.22 ps in the fourth), but the pump's net charge over the first three cycles (-3.04 fC) has the
wrong sign for fb's offset from the settling run's balance point, so the correction is judged
wrong and the corner is not counted as locked. At slow the settling run moves by 0.77, 0.58,
0.39, 0.29, 0.25 and 0.23 ps over its six checks, and the transistor run started from it corrects
with the wrong sign and settles 9.63 ps off (tank 1.69 ps, pump 7.94 ps). The balance code at
slow starts at the end of the range (-128) and is kept at -117.

## Loop model (model bench)

The whole loop is modelled in ngspice at each corner. The oscillator is a Verilog-A module
(`model/loop_oscillator.va`) whose state is its excess phase against 32 times the reference, with
each band's tuning fitted to the vco bench. The PFD, sign flop and window samplers are XSPICE
digital parts with their delays set, the pump is a behavioural current with its offset at code 0
and its balance unit from the pfd bench's pieces, and the filter is the kit's own `loop_filter`.
The control logic runs in Verilator through `d_cosim`. The pump loop's gain (injection off) comes
from an `.ac` run of the filter at the band that reaches 8.0 GHz, with the code that the logic's
table gives that band, and the detector's gain is the net charge slope at the balance code from
the pfd bench's search with vctrl and that code held there. The filter (2.5 kohm, 73 pF, 3.9 pF)
is sized for that gain, about 3.3 times Icp. The model's pump is an ideal detector of its current
a cycle, so each code's current is scaled by the measured slope over Icp. Figures from one
`signoff sim signoff/canlock.toml model --corner CORNER` run at each corner of commit d5086c6
(model, blocks measured on the schematic).

| figure | typical | slow | fast | limit |
|---|---|---|---|---|
| band at 8.0 GHz, Kvco there (MHz/V) | 4, 722 | 4, 853 | 4, 670 | |
| pump code from the table, its current (uA) | 1, 99.1 | 1, 64.3 | 1, 150.0 | |
| detector gain at balance (fC/ps), over Icp | 0.326, 3.29 | 0.246, 3.83 | 0.467, 3.11 | |
| unity-gain frequency (MHz) | 2.87 | 3.57 | 2.82 | 2 to 4 |
| phase margin (deg) | 63.7 | 63.0 | 57.7 | at least 50 |
| the same two in the band the logic picked (band, code, MHz, deg) | 3, 2, 2.66, 63.1 | 4, 1, 3.57, 63.0 | 4, 1, 2.82, 57.7 | 2 to 4, at least 50 |
| the same two with Icp as the gain (MHz, deg) | 1.08, 47.6 | 1.08, 58.0 | 1.24, 38.7 | |
| lock time from reset release, enable write included (us) | 25.69 | 25.69 | 25.70 | at most 30 |
| β, landing offset (ps), from the pulse bench | 0.251, -7.25 | 0.133, -3.15 | 0.392, -9.41 | |
| tank to fb and to fbq (ps), from the divider bench | 471, 616 | 647, 848 | 352, 459 | |
| band, trim and balance codes at lock | 3, 38, 56 | 4, 31, 71 | 4, 21, 35 | |
| balance residual the model's search leaves (ps) | -0.44 | 0.20 | 0.54 | |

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

The pump steers a replica-biased PMOS source and a coded NMOS source either into vctrl or into a
dump node that a follower holds at the replica's voltage, which tracks vctrl. Each output switch's
gate is driven from `up_b` or `dn` through two inverters, and each dump switch from its output
switch's gate one inverter later. `cp_en` moves only the source currents, between the switches
and a copy of the closed dump switch, so it is out of the edge path and the dump node follows
vctrl in both states. Figures from one `signoff sim signoff/canlock.toml cp` run at each corner
with its 10 samples, on the schematic, pump current code 1.

| figure | typical | slow | fast | limit |
|---|---|---|---|---|
| up/down mismatch over 0.3 to 0.9 V (%) | 0.23 | 0.33 | 0.21 | at most 3 |
| worst of 10 mismatch samples (%) | 2.30 | 1.95 | 2.42 | at most 3 |
| pump current times filter resistance, 2.5 kohm (V) | 0.248 | 0.241 | 0.258 | |
| net charge per cycle, 100 ps pulses, worst of 0.4, 0.6, 0.8 V (fC) | 0.45 | 0.71 | 0.46 | project row, at most 0.15 |
| the same at 0.4 V (fC) | 0.11 | -0.17 | 0.02 | |
| current drawn from vctrl, enabled and idle, 0.3 to 0.9 V (nA) | 64 | 51 | 94 | project row, at most 2 |
| charge into vctrl over 16 ns after the enable, no pulse (fC) | 1.18 | 0.96 | 1.65 | project row, at most 0.3 |
| leakage into vctrl with `cp_en` low, trim at 0, 127 and -128 (nA) | 0.04 | 2.45 | 0.09 | at most 2 at 125 C (plan) |

The row of the pump current times the filter resistance comes from one `signoff sim ... cp
--samples 0` run at each corner of commit 22b2d5c, whose filter has four resistor strings in
parallel. The balance trim is at code 0 in every figure, and it is still inside the pump. Its steady
current is what the idle and enable rows measure, and it moves to the PFD's sense path in the
balance trim part of the phase detector issue. The leakage at slow is with both switches held
closed; with them open it is 0.52 nA (listed in `signoff/pending`).

The trim adds a steady current into vctrl while `cp_en` is high. Its reference is a copy of the
up source, so a unit follows the pump current. At `icp` code 1 a unit is Icp/6400, 0.41, 0.36
and 0.47 ps of the pump's measured charge slope at typical, slow and fast (pfd bench). The other
`icp` codes have not been run with the trim.

| port | function |
|---|---|
| `bal[7:0]` | balance code, two's complement with `bal7` as the sign; code c adds c units of Icp/6400 into vctrl, so positive codes add current |
| `cp_en` | high steers the source currents to the switches; low steers them to the dump node, forces the trim to code 0 internally and opens its output |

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
| up/dn overlap at zero error (ps) | 71.6 | 98.6 | 52.7 | at most 100 |
| lower peak of up and dn at zero error (share of VDD) | 1.019 | 1.017 | 1.018 | project row, at least 0.9 |
| up crosses half supply after dn, zero error (ps) | 5.2 | 7.8 | 3.3 | |
| `lead` flip point (ps) | 8.13 | 12.00 | 5.63 | within ±1 |
| `lead` hysteresis (ps) | 0 | 0.25 | 0 | |
| late edge less the `lead` flip (ps) | 15.4 | 17.5 | 11.9 | project row, 12 to 18 |
| early edge less the `lead` flip (ps) | -14.6 | -16.5 | -12.1 | project row, -18 to -12 |
| pump balance less `lead` flip, code 0 (ps) | 0.90 | 1.72 | 1.59 | |
| balance code found by the search | 4 | 9 | 7 | |
| residual at that code (ps) | 0.16 | 0.14 | 0.18 | project row, within ±1.5 |
| balance step at that code (ps) | 0.19 | 0.17 | 0.21 | |
| largest balance step over all codes (ps) | 0.76 | 0.82 | 0.80 | project row, at most 1 |
| local charge slope at the found code (fC/ps) | 0.339 | 0.236 | 0.478 | |
| pump current Icp (uA) | 99.1 | 64.3 | 150.0 | |
| that slope over Icp | 3.42 | 3.67 | 3.19 | project rows, 0.9 to 1.1 |
| least and largest local slope over ±30 ps, over its mean | 0.55, 1.65 | 0.50, 1.62 | 0.56, 1.73 | project rows, 0.7 and 1.3 |
| trim unit (nA) | 16.05 | 10.42 | 24.40 | |
| trim range at the outer slope (ps) | -52.7 to 52.2 | -45.9 to 45.7 | -60.7 to 60.2 | |
| bench CPU, three corners and other benches side by side (s) | 264 | 242 | 283 | |

`lead` high means `fb` is late of the sign flop's decision point. The search sets the bits of
`bal` from the MSB down and keeps a bit when `lead` is high, because a higher code adds current
into vctrl and moves the balance point earlier. The bench takes the loop as settled at the
pump's balance point for each code, from the staircase's net charge and the trim current, so it
needs no closed loop. It still drives `ref` and `fb` through two bench inverters rather than the
shaper's and divider's output stages, and reads the residual from the code-0 staircase and the
trim currents (design review R27, R40).

The reset reaches the rail at zero error, and the dip of the net charge near balance is gone.
The slope peaks at balance instead, at 3.2 to 3.7 times Icp with the pump's two-inverter switch
drivers (2.2 to 2.4 times with the NAND and NOR drivers before), because the PFD's short pulses
are not square at the pump's switches (failure note on the pump's net charge gain). The drivers
took the untrimmed balance to within 1.7 ps of the `lead` flip at every corner, from -6.3 ps at
typical. The largest balance step over all codes lies where the slope is least, 0.081, 0.068 and
0.124 fC/ps, and the trim's unit was cut to Icp/6400 so that step stays under 1 ps.

The window's two arbiters sit on the sense outputs, so the window is centred on the sign flop's
decision point. Its capacitors were set apart for this PFD (failure note on the window retune).
The late edge at fast misses 12 ps by 0.1 ps, and it spreads 5.5 ps over the corners against the
6 ps that the rows allow, on the bench's 1 ps steps. The first bench read the early edge on the
negated phase error (design review R25).

On the ten fixed-seed mismatch samples at typical (`signoff sim ... pfd --corner typical
--samples 10`, schematic), the untrimmed balance less the `lead` flip has a mean of 0.1 ps and a
standard deviation of 5.7 ps (-6.5 to 11.2 ps), and the search ends on codes -32 to 53.

| figure over the ten samples | least | greatest | limit |
|---|---|---|---|
| pump balance less `lead` flip, code 0 (ps) | -6.5 | 11.2 | |
| `lead` flip point (ps) | -8.9 | 17.4 | |
| late edge less the `lead` flip (ps) | 9.1 | 18.9 | project row, 12 to 18 |
| early edge less the `lead` flip (ps) | -22.9 | -11.9 | project row, -18 to -12 |
| residual at the found code (ps) | 0.01 | 0.17 | project row, within ±1.5 |
| balance step at the found code (ps) | 0.16 | 0.45 | |
| largest balance step over all codes (ps) | 0.55 | 0.98 | |

The window edges spread by 3.3 ps (late) and 4.1 ps (early) one sigma over the samples, against
the 1 ps aimed at (design review R41), so the sample rows stand in `signoff/pending`.
