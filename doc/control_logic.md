# Control logic

`canlock_control` starts the loop, picks the band, sets both trims, decides lock and watches it. It runs on the 125 MHz `clk` (the reference over 2) with an asynchronous active-low reset that is released on the second `clk` edge. Only the `fbq` counter and the reference watchdog run on `fbq`. Every duration is counted in 8 ns `clk` cycles, and every output is a flop with a reset value.

| file | contents |
|---|---|
| `rtl/canlock_control.sv` | top, reset synchronisers, input synchronisers, `icp` table lookup, `locked` flop |
| `rtl/canlock_sequencer.sv` | states, band search, balance and delay trims, lock check, retrim |
| `rtl/canlock_counter.sv` | `fbq` counter and its handshake with time-outs |
| `rtl/canlock_ref_watchdog.sv` | `fbq`-clocked watchdog on a beat from `clk` |
| `rtl/canlock_fbq_watchdog.sv` | `clk`-clocked watchdog on a beat from `fbq` |
| `rtl/canlock_spi.sv`, `rtl/canlock_registers.sv` | SPI slave and register block |
| `rtl/canlock_sync.sv`, `rtl/canlock_reset_sync.sv` | two-flop synchroniser, reset synchroniser |

## Ports

| port | direction | description |
|---|---|---|
| clk | in | 125 MHz, the reference over 2 |
| rst_n | in | asynchronous reset, active low |
| fbq | in | feedback over 4, 62.5 MHz at lock, own clock domain |
| lead, early, late | in | sign flop and lock window samplers, each through a two-flop synchroniser |
| spi_sclk, spi_cs_n, spi_mosi, spi_miso | in, in, in, out | register access |
| band[2:0], trim[5:0] | out | oscillator band (0 lowest), injection delay code (higher is later) |
| bal[7:0] | out | pump balance trim, two's complement (higher moves the balance point earlier) |
| icp[1:0] | out | pump current, from the table entry of the current band |
| cp_en, preset, inj_en | out | pump enable, vctrl preset to vmid, injection enable |
| locked | out | lock flag |

## Sequence

The sequencer leaves idle when the enable bit is written. The state code is readable in the status register.

| state | code | cp_en | preset | inj_en | ends when |
|---|---|---|---|---|---|
| idle | 0 | 0 | 1 | 0 | enable is set |
| bias settle | 1 | 0 | 1 | 0 | 64 cycles (0.5 us) |
| band search | 2 | 0 | 1 | 0 | three count windows, a fourth when the search ends at band 0 |
| acquire | 3 | 1 | 0 | 0 | 192 cycles (1.5 us) |
| balance trim | 4 | 1 | 0 | 0 | eight steps (about 3.0 us), or an end code (calibration fails) |
| delay trim | 5 | 0 | 0 | 1 | `lead` differs from its first reading, or an end code is needed (calibration fails) |
| confirm | 6 | 1 | 0 | 1 | count and window checks pass (locked), or one fails (lost, restart) |
| locked | 7 | 1 | 0 | 1 | loss of lock, then restart if auto relock is set |
| stopped | 8 | 0 | 1 | 0 | enable is cleared |

Acquisition lasts 1.5 us. With 0.5 us the model's first balance step at typical was read while the pump loop was still moving, because the band search had ended in a band whose 8.0 GHz point (vctrl 0.73 V) is far from the 0.60 V preset, and the search ended 14 codes off. Calibration failed and a loss without auto relock both end in stopped. A stop of the reference during calibration (seen by the reference watchdog) sends the sequencer back to bias settle.

### Band search

Each window counts `fbq` edges over 512 cycles (1,024 reference cycles), so 8.0 GHz gives 256 counts and one count is 31.25 MHz. The window is opened and closed by a request level that crosses into the `fbq` domain through a two-flop synchroniser. The `fbq` side counts while its copy is high and returns it as an acknowledge through another synchroniser. The count is read once the acknowledge has fallen, when it has been still for at least two `fbq` cycles. If the acknowledge does not rise within 32 cycles of the request, or fall within 32 cycles of its end, the window times out, the count reads 0 and calibration fails.

The search is a three-step binary search from band 4. A band whose count is at most 256 is kept as the lower bracket, and a higher count is the upper bracket. Three steps never visit band 0, so when all three are above 256 band 0 is counted in a fourth window. The nearer of the two brackets is kept (the lower one on a tie), and calibration fails when its count is more than the band tolerance (default 7, about 220 MHz) from 256. The search runs with vctrl preset at vmid, and each window starts 8 cycles after the band changes.

### Balance trim

The balance trim is a binary search on `bal` in offset binary from the MSB, starting at code 128 (two's complement 0). Each step sets the next bit, waits, averages 16 samples of `lead` and keeps the bit when at least 8 were high. The wait follows the size of the step just taken, because the pump loop overshoots by about 20% near 180 ns.

| bit set | step (codes) | wait (cycles) |
|---|---|---|
| 7 | none (after acquire) | 75 |
| 6 | 64 | 75 (600 ns) |
| 5 | 32 | 38 |
| 4 | 16 | 19 |
| 3 | 8 | 10 |
| 2, 1, 0 | 4, 2, 1 | 7 (56 ns) |

The found word less 128 goes out on `bal`. A final word of 0 or 255 is an end code and calibration fails.

### Delay trim

The pump is held (`cp_en` and `preset` low) with injection on, and the trim starts at code 32. The first reading waits 32 cycles for the oscillator to snap onto the pulse. Every later step waits 8 cycles and averages 16 samples, so a step takes 24 cycles (192 ns). The first reading sets the direction: `lead` high means fb is late, so the code steps down, and `lead` low steps it up. The trim stops at the first code whose reading differs from the first one, one code past the sign change. Calibration fails when the next step would leave codes 0 to 63.

The lock count window is started together with the delay trim.

## Lock and loss

Lock needs both checks of confirm, in this order:

- the count of the window started with the delay trim is within the lock tolerance (default 1) of 256
- with the pump on again, no `early` or `late` hit for 256 cycles (2.05 us)

In locked, count windows run back to back. Lock is lost on any of:

- a count more than the lock tolerance from 256, or a count time-out
- an `early` or `late` hit outside the retrim mask
- the `fbq` watchdog (no `fbq` beat for 32 cycles)
- the reference watchdog

A loss clears `locked`, sets the lost sticky bit and restarts from bias settle when auto relock is set, or stops.

`early` and `late` are levels that the lock window's latches hold for one reference cycle, so a `clk` edge samples every other reference cycle. We take any synchronised high sample as a hit and do not stretch the pulses. A hit on one odd reference cycle alone is missed, but an excursion past the window that lasts two reference cycles (8 ns) is always seen. A real loss lasts far longer, because the loop's time constants are tens of nanoseconds or more.

### Reference watchdog

A stopped reference also stops `clk`, so no `clk`-domain logic can clear `locked`. A beat toggles every 4 `clk` cycles, and a watchdog clocked by `fbq` raises its flag after 4 `fbq` cycles without a change (about 64 ns at 62.5 MHz). The flag clears `locked` through that flop's asynchronous reset. It falls only on the second beat change after `clk` returns, so the `clk` domain sees it for several cycles, sets the reference-lost sticky bit and treats it as a loss. The watchdog arms on the first beat after reset, so a slow start of `clk` does not trip it.

### Retrim in lock

With the retrim bit set, one step is taken every 1,024 cycles (8.2 us), alternating between the two trims.

- Balance step: injection and pump stay on, 16 samples of `lead`, `bal` one code up when `lead` is high and down otherwise.
- Delay step: injection off for 64 cycles of acquisition with the pump on, then the pump held while injection returns. After 16 cycles 16 samples of `lead` move `trim` one code (down when high), and 8 cycles later the pump is turned on again.

Hits are ignored from injection off until 125 cycles (1 us) after injection returns. The count windows keep running.

## SPI

The slave works in mode 0 (SCLK idle low, data sampled on the rising edge), MSB first, and all three inputs are synchronised to `clk`. SCLK must stay at or below 10 MHz, because MISO changes about 3 `clk` cycles after a falling SCLK edge. A frame starts with `spi_cs_n` falling. Its first byte holds the direction in bit 7 (1 reads, 0 writes) and the address in bits 6 to 0. Each further byte is data, and the address steps by one after each data byte. A write takes effect a few `clk` cycles after the last rising edge of its byte. MISO is low outside the data bytes of a read.

## Registers

| address | name | bits | reset | access |
|---|---|---|---|---|
| 0x00 | ID | 0xC4 | 0xC4 | read |
| 0x01 | REVISION | 0x01 | 0x01 | read |
| 0x02 | CONTROL | 0 enable, 1 auto relock, 2 retrim, 3 manual codes | 0x06 | read, write |
| 0x03 | BAND | 2:0, written: manual band, read: `band` | 4 | read, write |
| 0x04 | TRIM | 5:0, written: manual trim, read: `trim` | 32 | read, write |
| 0x05 | BALANCE | 7:0 two's complement, written: manual balance, read: `bal` | 0 | read, write |
| 0x06 | ICP_LOW | pump current of bands 0 to 3, 2 bits a band from bit 0 | 0xBF | read, write |
| 0x07 | ICP_HIGH | pump current of bands 4 to 7 | 0x01 | read, write |
| 0x08 | STATUS | 0 locked, 1 lost (sticky), 2 reference lost (sticky), 3 calibration failed, 7:4 state | 0x00 | read, write 1 to clear bits 1 and 2 |
| 0x09 | COUNT_HIGH | 1:0, bits 9:8 of the last count, freezes COUNT_LOW | 0 | read |
| 0x0A | COUNT_LOW | bits 7:0 of the last count | 0 | read |
| 0x0B | LOCK_TOLERANCE | 3:0, counts | 1 | read, write |
| 0x0C | BAND_TOLERANCE | 3:0, counts | 7 | read, write |

The default pump table gives code 3 in bands 0 to 2, code 2 in band 3, code 1 in band 4 and code 0 in bands 5 to 7. Code c gives about (c + 1) times 50 uA. Bands 3 and 4 come from the vco bench's Kvco at 8.0 GHz at typical (469 and 722 MHz/V), so that Icp times Kvco sits near 100 uA times 600 MHz/V. The other bands do not reach 8.0 GHz at any corner and take the end codes. The table holds one code a band for every corner, because a part cannot tell its corner. With manual codes set, bias settle is followed by acquire and then confirm at the BAND, BALANCE and TRIM registers, and retrim is off. Calibration failed is cleared when the enable bit is cleared.

Bring-up writes the pump table if needed, then CONTROL = 0x07, polls STATUS and reads COUNT_HIGH and COUNT_LOW in one burst.

## Clock-domain crossings

| signal | from | to | scheme |
|---|---|---|---|
| count request | clk | fbq | two-flop synchroniser |
| count acknowledge | fbq | clk | two-flop synchroniser |
| count value (10 bits) | fbq | clk | read only after the acknowledge falls, still for two `fbq` cycles |
| reference beat | clk | fbq | two-flop synchroniser |
| reference-lost flag | fbq | clk | two-flop synchroniser, and the asynchronous clear of `locked` |
| `fbq` beat | fbq | clk | two-flop synchroniser |
| `rst_n` release | pad | clk, fbq | reset synchroniser in each domain |
| lead, early, late, SPI inputs | analog, pads | clk | two-flop synchroniser |

## Verification

### Logic bench

`benches/logic.py` builds a Verilator testbench (`benches/logic/tb_canlock_control.sv`) around a behavioural loop (`benches/logic/canlock_loop_model.sv`), runs it and prints `failures`. The loop model steps once per reference cycle. It has the oscillator by band and vctrl with an injection pull of β = 0.2 a cycle toward lock points 62.5 ps apart, a tri-state PFD, the pump with its untrimmed offset (18 ps early), mismatch and the `bal` step of 0.08 fC, the filter (C1 19 pF, C2 1.8 pF, R 9.25 kohm) between the pump window limits of 0.3 V and 0.9 V, the sign flop, the window samplers at ±15 ps and the dividers to `fbq`. Band 4 reaches 8.0 GHz at 0.47 V, bands are 200 MHz apart, Kvco runs from 600 to 850 MHz/V over the bands (assumed; the vco bench gives 469 to 853 MHz/V at 8.0 GHz in bands 3 and 4 over the corners), the pump gives 50 uA a code and a delay step is 3 ps. These are typical figures, not the schematic. The testbench configures the logic over SPI as bring-up code would, and reads status and the last count over SPI.

Results of `signoff sim signoff/canlock.toml logic --corner typical` with the 1.5 us acquisition and the pump table above (logic bench, behavioural loop). Lock times are counted from the end of the enable write, which ends 3.8 us after reset release.

| case | what is set | pass rule | result |
|---|---|---|---|
| normal_lock | typical loop | locked within 30 us, count 256 ± 1, static error at most 10 ps | pass, 23.86 us, count 256, 2.33 ps, band 3, trim 27, bal -25 |
| band_edge_0_1 | 8.0 GHz between bands 0 and 1 | as normal | pass, 28.08 us (fourth window), band 0, 2.00 ps |
| mismatch_plus_3 | up current 3% above dn | as normal | pass, 23.86 us, bal -27, 1.59 ps |
| mismatch_zero | equal currents | as normal | pass, 23.86 us, bal -23, 1.27 ps |
| mismatch_minus_3 | up current 3% below dn | as normal | pass, 23.86 us, bal -20, 1.47 ps |
| slipping_loop | 5 us after lock the pump window closes 20 MHz short of 8.0 GHz | `locked` falls, never returns within 60 us, lost set | pass, unlocked 0.05 us after the slip began (a window hit, as no count window had ended), relock ends in calibration failed (balance at code 127) |
| slipping_from_reset | the same window from reset | never locked, lost or calibration failed set | pass, calibration failed (balance at code 127) |
| fbq_dead | `fbq` held from reset | calibration failed within 5 us, count 0, never locked | pass, 0.70 us |
| reference_stop | reference stopped 5 us after lock, restarted 2 us later | `locked` falls within 200 ns, reference lost set | pass, 89 ns |
| lead_near_edge | `lead` changes within ±50 ps of the `clk` edge, random within ±1.5 ps of the flop's offset, 5% of decisions flipped | as normal | pass, 23.84 us, 0.60 ps |
| band_range | every band 1.0 GHz low | calibration failed, never locked | pass, count 247 |
| temperature_ramp | over 150 us after lock: injection delay +10 ps, pump offset +0.4 fC, frequency -30 MHz | `locked` held, static error at most 10 ps | pass, worst 4.25 ps, trim 27 to 24, bal -24 to -28 |

The band search of the normal case counted 259 in band 4 and 253 in band 3, a tie, and kept band 3. The static error is the offset of the tank from the injection pulse, averaged over about 33 reference cycles.

In the normal case `locked` rose 27.66 us after reset release, of which 3.8 us was the testbench's SPI bring-up, and 23.86 us after the enable write. The end-band case took 28.08 us after the enable write, so with the model's 1.75 us enable write it would take 29.8 us from reset. The specification's lock time limit of 30 us is judged on the model bench, not here.

Two runs on patched copies showed that the cases can fail. With retrim off, the temperature ramp reached 11.8 ps and failed. With the majority vote of 16 samples replaced by a single sample, lead_near_edge locked only after 43.8 us and failed.

### Reset test

`benches/logic/reset_test.sv` runs the top in Icarus with `clk` at 125 MHz, an unrelated `fbq` near 60 MHz and every input at a defined level. It releases reset, writes CONTROL = 0x07 over SPI 2 us later and checks every output at each of the 4,463 `clk` edges after release. The same run gave `reset_unknowns = 0`. A copy with the reset of `trim` removed gave 4,463.

### Planted fault

`tests/faults/logic_count_window.patch` writes the count window as 1,024 cycles, as if the counter ran on the reference. On a patched copy the logic bench printed `failures = 9`, because every count doubles and no band comes within the tolerance. Only fbq_dead and band_range, whose pass rule is a failed calibration, still passed.

### Synthesis

`yosys -p "read_slang rtl/*.sv --top canlock_control; synth -top canlock_control; stat"` reads and synthesises the top with no errors, no warnings from the front end and no latches. It gives 1,858 generic cells, of which 317 are flops. The `locked` flop has an asynchronous clear from the `fbq` domain (the reference-lost flag ANDed with the synchronised reset), which timing must treat as a reset recovery path from `fbq`.
