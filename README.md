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
The pfd and cp rows come from `signoff sim` runs of commit 2dd1cd7, the pump with its
two-inverter switch drivers and `cp_en` on its sources. The model rows come from `signoff sim`
runs of the model bench of commit d5086c6, and the lock columns from one `signoff sim` run of
the lock bench at each corner of commit 22b2d5c, both with the loop filter sized for the
detector's gain.
The model rows come from the behavioural loop (`model` bench), whose parameters come from block benches
run on the schematic at the same corner, and the logic row from the Verilator and Icarus benches
of the RTL.
The full tables, with the runs that made them, are in `doc/datasheet.md`.

| row | limit | typical | slow | fast | bench |
|---|---|---|---|---|---|
| lowest frequency (GHz) | at most 7.8 | 7.298 | 7.101 | 7.363 | vco |
| highest frequency (GHz) | at least 8.2 | 8.795 | 8.782 | 8.674 | vco |
| band overlap (% of step) | at least 30 | 81.5 | 51.0 | 107.3 | vco |
| largest trim step (ps) | at most 5 | 3.22 | 4.49 | 2.79 | delay |
| trim range (ps) | at least 125 | 188.5 | 258.2 | 147.6 | delay |
| pump mismatch, worst of 10 samples (%) | at most 3 | 2.30 | 1.95 | 2.42 | cp |
| up/dn overlap at zero error (ps) | at most 100 | 71.6 | 98.6 | 52.7 | pfd |
| lower peak of up and dn at zero error (share of VDD) | at least 0.9 | 1.019 | 1.017 | 1.018 | pfd |
| `lead` flip point (ps) | -1 to 1 | 8.13, not met | 12.00, not met | 5.63, not met | pfd |
| lock window edges less the `lead` flip (ps) | -18 to -12, 12 to 18 | -14.6, 15.4 | -16.5, 17.5 | -12.1, 11.9 (late not met) | pfd |
| pump balance less `lead` flip, balance code 0 (ps) | | 0.90 | 1.72 | 1.59 | pfd |
| the same, 10 mismatch samples at typical (ps) | | -6.5 to 11.2, mean 0.1, sigma 5.7 | | | pfd |
| balance residual at the searched code (ps) | -1.5 to 1.5 | 0.16 | 0.14 | 0.18 | pfd |
| the same, worst of 10 mismatch samples (ps) | -1.5 to 1.5 | 0.17 | | | pfd |
| largest balance step (ps) | at most 1 | 0.76 | 0.82 | 0.80 | pfd |
| pump's net charge a cycle, equal 100 ps pulses (fC) | at most 0.15 | 0.45, not met | 0.71, not met | 0.46, not met | cp |
| net charge slope at the found code over Icp | 0.9 to 1.1 | 3.42, not met | 3.67, not met | 3.19, not met | pfd |
| loop locked (both runs of the lock bench) | 1 | 1 | 0, not met | 0, not met | lock |
| settling run settled (behavioural oscillator and dividers) | 1 | 1 (at 399 ns) | 0 (0.23 ps moved at the sixth check) | 1 (at 199 ns) | lock |
| transistor run: right count, right correction | 1, 1 | 1, 1 | 1, 0 | 1, 0 | lock |
| static phase error before trim (ps) | reported | 8.22 | 18.00 | 2.40 | lock |
| static phase error after trim (ps) | at most 10, in lock | 3.34 | 9.63, run not in lock | 2.92, run not in lock | lock |
| reference spur at 4.0 GHz (dBc) | at most -40, in lock | -52.8 | -17.9, not met | -49.8, run not in lock | lock |
| power in the transistor run (mW) | at most 35 | 12.62 | 8.98 | 16.79 | lock |
| lock bench CPU, blocks, trim and balance runs, settling run, transistor run (min) | 30 in all (plan) | 13, 11, 13, 10 (48) | 12, 11, 18, 6 (47) | 15, 11, 9, 11 (45) | lock |
| detector gain at balance over Icp (pfd bench at the loop's vctrl) | | 3.29 | 3.83 | 3.11 | model |
| loop bandwidth, injection off, with that gain (MHz) | 2 to 4 | 2.87 | 3.57 | 2.82 | model |
| phase margin (deg) | at least 50 | 63.7 | 63.0 | 57.7 | model |
| lock time from reset release (us) | at most 30 | 25.69 | 25.69 | 25.70 | model |
| jitter, 10 kHz to 100 MHz (ps rms) | at most 1.5 at slow | not built | | | model |
| logic bench failures, reset test unknowns | 0, 0 | 0, 0 (one run, no corner) | | | logic |

The pump's figures are with the balance trim at code 0, from one `signoff sim` run of the cp bench
at each corner with its 10 samples.

The lock bench is the specification's two-run form, because the whole transistor loop costs
about 13 CPU seconds a simulated nanosecond and settles on about a microsecond. Its figures come
from one `signoff sim signoff/canlock.toml lock --corner CORNER` run at each corner, on the
schematic, and each names its run:

- the settling run has the oscillator and dividers as the behavioural model in `model/` (a
  Verilog-A module fitted at that corner to the vco, pulse and divider benches) and every other
  block as transistors. It walks the delay trim to the `lead` change with the pump held, sets the
  pump's balance code from one balance run in the loop, then runs both loops from a 20 ps
  phase error and checks every 100 ns whether the static error still moves, at most six times;
- the transistor run is ten reference cycles of the whole transistor loop, started from the
  settling run's filter state with a 5 ps phase step. It gives the count, the correction, and the
  static error, spur and power where its own loop settles.

With the filter sized for the detector's gain the loop locks at typical. The settling run
settles 399 ns after the pump is enabled (0.036 ps moved in its fourth 100 ns), and the
transistor run counts right, corrects, and settles 3.3 ps from the pulse (tank 1.6 ps, pump
-4.9 ps) with a -52.8 dBc spur. The chain delay to `fb` is fitted with the PFD on `fb` (review
R31), and the pump's net charge a cycle is turned into time with its slope at the balance code
rather than Icp (failure note on the lock bench with the shared-reset PFD). At fast the settling
run settles at 199 ns and the transistor run settles 2.9 ps from the pulse with a -49.8 dBc spur,
but its correction is judged wrong: the tank's moves shrink as they should (4.8 ps in the first
cycle, 0.2 ps in the fourth), while the pump's net charge over the first three cycles (-3.04 fC)
has the wrong sign for fb's offset from the settling run's balance point, so the loop is not
counted as locked there. At slow the settling run moves 0.77, 0.58, 0.39, 0.29, 0.25 and 0.23 ps
over its six checks, and the transistor run started from it corrects with the wrong sign,
settling 9.6 ps off with a -17.9 dBc spur. The reasons are listed in `signoff/pending` and in the
notes under `doc/failures/`. The lock bench took 45 to 48 CPU minutes a corner in these runs,
with development runs of other benches sharing the 8 cores.

The `model` bench measures, at each corner, the vco bands, the pump's current at each code, the
pump's offset and balance unit and the delay line's ends on the schematic, then runs the loop
model: the pump loop's gain through the kit's filter in an `.ac` run, with the detector's gain
taken as the net charge slope at the balance code from the pfd bench's search at the loop's
vctrl and pump code (about 3.3 times Icp, see the failure note on the loop filter), for which
the filter (2.5 kohm, 73 pF, 3.9 pF) is sized, and a transient from reset
with the RTL in Verilator through `d_cosim`, a Verilog-A oscillator with every band's tuning, and
behavioural PFD, pump and samplers. The logic picks the pump code from its per-band table, the
same at every corner. Its lock run takes β, the landing offset and the divider delays from the
pulse and divider benches at the same corner. The control logic, its registers and its bench are
described in `doc/control_logic.md`; its bench closes the loop around a SystemVerilog model at
typical figures and passed all twelve cases. That model still has the filter sized for Icp (19 pF,
1.8 pF, 9.25 kohm), which is listed in `signoff/pending`.

## Using it

The project needs the `signoff` command, ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`,
OpenVAF (for the behavioural oscillators), Verilator 5 (the logic bench and the model's
`d_cosim` of the logic), Icarus Verilog 13 (the reset test), and Python 3 with NumPy. `signoff` is the sign-off tool of this project: only a run whose last line is
SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failures that are all listed in
`signoff/pending`.

| command | what it does |
|---|---|
| `make` | runs the lock bench (both runs) at the typical corner and prints its figures |
| `make test` | what CI runs: the tests of the measurement code, then `signoff run` on every configuration, then prints `signoff/pending` |
| `make bench BENCH=vco CORNER=slow` | one block bench at one corner |
| `make corners` | the lock bench at every corner, one after the other |

On a fresh machine `bash .ci/run` installs the Python packages and runs `make test`. CI takes
longer than the 30 minutes it aims at, because the lock bench's chain runs for about 45 CPU
minutes at each corner. `make test` gives `signoff run -j 26`, so every run up to the lock
bench's starts at once, and the other command benches run at nice 10, so the lock runs keep their
cores (see `doc/failures/ci-time-out.md`). `.ci/run` on a clean clone of commit b4a49c5 took
54 minutes on 8 cores (the rows 2578 s, the three planted faults 620 s).

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the loop top `canlock.sp` |
| `benches/` | ngspice benches and their Python measurement code |
| `rtl/` | the control logic `canlock_control` (SystemVerilog), one module a file |
| `model/` | the behavioural oscillators and dividers (Verilog-A) and the logic's `d_cosim` wrapper |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, and planted faults under `tests/faults/` |
| `doc/` | datasheet, design review, loop budget and notes on design failures |
