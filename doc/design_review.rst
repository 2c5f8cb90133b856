Design review
=============

The plan was reviewed before design by reviewers who had no part in it. They worked concrete
cases through the plan and reported only faults they could show. R1 to R12 came from the first
round and were fixed in the plan before any circuit was drawn. S1 to S3 came from a second
reading of the plan and the specification, with nothing simulated. R13 to R18 came from a review
of the first transistor loop, R19 to R23 from a review of the revised plan, R24 from the
loop model and the pfd bench, and R25 to R46 from a review of the second loop and of the trim
in the sense path (rows here for the faults of the phase detector path built so far).

Each row names the run or test that covers the fix. Where the part that will cover it is not
built yet, the row says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A bottom tail with the coil centre tap at VDD leaves the NMOS injection pair with no gate
       drive at the zero crossing, so β is near 0 and nothing locks.
     - high
     - Tail source on top into the centre tap, NMOS pair to ground, tank common mode near one
       NMOS gate-source voltage, at least 0.15 V of overdrive on the injection pair at slow.
     - ``pulse`` bench: ``overdrive_mv`` and ``beta`` at every corner. Overdrive is 284, 211
       and 369 mV at typical, slow and fast.
   * - R2
     - A trim code taken from a model without absolute divider delays lands anywhere within
       ±31 ps, so static error and spur fail at most corners.
     - high
     - The lock bench holds the pump with injection on and walks the delay code one step at a
       time toward the ``lead`` change, as the logic's trim does, and checks ``lead`` on both
       sides of the code it keeps.
     - ``lock`` bench (settling run): ``trim_code``, ``trim_correction``, ``lead_at_code``,
       ``lead_at_neighbour`` and ``lead_flips`` at every corner: codes 25, 37 and 43 at typical,
       slow and fast (-7, +5, +11 from the reset code), ``lead`` 0 at each and 1 at its neighbour. The
       ``model`` bench's lock run takes the divider delays, β and the landing offset from the
       divider and pulse benches at the same corner.
   * - R3
     - A lock detector built on ``lead`` never asserts in a noiseless run and can assert while
       the loop slips.
     - high
     - Lock is the ``fbq`` count within 1 of 256 and no ``lock_window`` hit for 256 cycles.
       ``lead`` serves trim only.
     - ``lock_window`` cell and ``pfd`` bench (``window_early_ps``, ``window_late_ps``).
       ``logic`` bench (``failures``, SystemVerilog loop model at typical figures): with the pump
       3 % strong, matched and 3 % weak the loop locks in 22.83 us from the enable write, and a
       loop that slips after lock drops ``locked`` within 0.05 us and sets the lost bit.
   * - R4
     - A whole trim step of quantisation plus sampler, pump and leakage terms exceeds the
       10 ps static-error limit, and the spur misses -40 dBc at β above 0.25.
     - high
     - β of 0.15 to 0.25, a 4 ps step target at slow and a 7.5 ps error budget.
     - ``lock`` bench: both runs use the code one whole step past the ``lead`` sign change, and
       the transistor run prints ``static_error_ps`` and ``spur_dbc``: 4.52 ps and -44.4 dBc at
       typical where its own loop settles (signoff sim run of the lock bench, schematic), so the
       fix is shown at typical; 26.6 ps and 33.1 ps at slow and fast, where the loop does not
       lock yet.
   * - R5
     - A 55 ps pulse makes β vary about 5:1 over corners.
     - high
     - Conduction at most 30 ps at slow, so β follows conductance times width.
     - ``pulse`` bench: ``width_ps`` and ``beta`` at every corner. β is 0.251, 0.133 and 0.392
       at typical, slow and fast, so the fix is not yet met and stands in the pending list.
   * - R6
     - A full lock-count window and a counted end band push lock time past 30 µs.
     - high
     - Lock count beside the trim, shorter bias settle and acquisition, end band counted only
       when the search ends there.
     - ``model`` bench ``lock_time_us``: 25.69, 25.69 and 25.70 us from reset release at
       typical, slow and fast, enable write included. ``logic`` bench end-band case: 28.08 us
       after the enable write with the fourth count window, which would be 29.8 us from reset
       with the model's 1.75 us enable write.
   * - R7
     - A 400 ns in-lock run cannot settle with injection on, and a bench at another step moves
       the tank by 0.13 %.
     - medium
     - The lock bench settles vctrl on transistors with injection off at its own step, corrects
       the trim, then runs both loops from a phase step. Every bench uses a 2.5 ps step. Since
       R14 the bench is the specification's two-run form.
     - ``lock`` bench: ``settle_ns``, ``drift_ps`` (the settling run's last 100 ns) and
       ``cpu_s`` with its parts at every corner. With the filter sized for the detector's gain
       the settling run settles at its fourth check at typical (0.036 ps) and its second at
       fast (0.009 ps), and not in six at slow (0.23 ps); the bench took 45 to 48 CPU minutes a
       corner in ``signoff sim`` runs of commit 22b2d5c.
   * - R8
     - A beta-multiplier bias and an f³ pump table spread the loop gain beyond 2:1.
     - medium
     - Icp from a fixed fraction of VDD across an ``rsil`` matched to the filter resistor, and a
       pump table from Kvco simulated at 8.0 GHz in each band.
     - ``cp`` bench ``icp_r_v`` and ``vco`` bench ``kvco_bN_mhz_per_v`` at every corner.
       ``model`` bench with the logic's per-band pump table and the detector's measured gain:
       2.87, 3.57 and 2.82 MHz and 63.7, 63.0 and 57.7 degrees at typical, slow and fast, and
       2.66 MHz and 63.1 degrees in band 3, which the logic keeps at typical. A table computed
       from each corner's own
       Kvco rounded slow down to code 0 and 1.94 MHz. The ``lock`` bench takes the same table
       (code 1 at every corner in band 4).
   * - R9
     - A 7.4 to 8.6 GHz tuning target leaves no margin for a ±10 % tank capacitance shift.
     - medium
     - Target 7.3 to 8.75 GHz, steps near 205 MHz, each band at least 270 MHz wide.
     - ``vco`` bench ``fmin_ghz``, ``fmax_ghz``, ``overlap_pct`` at every corner.
   * - R10
     - A stopped ``fbq`` or reference hangs the sequencer or freezes ``locked``.
     - medium
     - Time-outs in the ``clk`` domain and an ``fbq``-clocked watchdog.
     - ``logic`` bench: with ``fbq`` held from reset, calibration fails after 0.70 us with a
       count of 0; with the reference stopped while locked, ``locked`` falls within 73 ns
       through the ``fbq``-clocked watchdog.
   * - R11
     - A model whose state is the total phase loses all accuracy by 30 µs under relative
       tolerance.
     - medium
     - The model's state is the excess phase against 2π·32·fref·t.
     - ``tests/test_model_oscillator.py``: the behavioural oscillator free-running at a fixed
       vctrl for 30 us at reltol 1e-4 holds its frequency within about 1e-8 of the fit.
   * - R12
     - A metastable ``lead`` reaches the logic near its clock edge, and a code written on a
       logic edge changes while a reference edge is inside the delay line.
     - medium
     - Two-flop synchronisers on ``lead``, ``early`` and ``late``, and trim codes retimed in the
       analog on the falling edge of the shaped reference.
     - ``delay`` bench ``code_glitches`` (a code change at the worst instant). ``logic``
       bench case ``lead_near_edge``: ``lead`` changing within 50 ps of the clock edge, 5 % of
       its decisions flipped, still locks (1.4 ps). A single-sample vote in place of the
       16-sample one, run on a patched copy, failed that case.
   * - S1
     - Trim is frozen after lock. Heating the die or moving the supply after trim shifts the
       injection and divider delays together, so the static error grows to about 15 ps and the
       spur to about -36 dBc while ``locked`` stays high.
     - high
     - While locked, the logic periodically holds the pump and skips injection for a few cycles,
       then steps the trim one code by the ``lead`` sign.
     - ``logic`` bench case ``temperature_ramp`` (SystemVerilog loop model): injection delay
       +10 ps, pump offset +0.4 fC and -30 MHz over 150 us after lock, held within 4.25 ps by
       the retrim; with the retrim off (patched copy) it reached 11.8 ps. The same case on the
       ngspice model is not built yet and stands in the pending list.
   * - S2
     - A band chosen at -40 C with 8.0 GHz between two bands can leave under 20 MHz of tuning
       range, so heating to 125 C without a restart pushes vctrl out of the pump's window.
     - medium
     - Bands with more span against their step, and a bench that holds 8.0 GHz in one band over
       the whole temperature and supply range.
     - Still open: the hold bench is not built yet.
   * - S3
     - The last part of the lock run ends before the static error settles, so static error and
       spur can pass falsely while the run still counts as settled.
     - high
     - The lock bench reports the static-error drift over the last 100 ns and holds it to
       0.05 ps in a row of its own.
     - ``lock`` bench ``drift_ps`` against the project's ``lock_drift`` row: 0.032, 1.07 and
       0.052 ps at typical, slow and fast (CI's ``signoff run`` of the commit that started every
       run up to the lock bench's at once, schematic; slow with the table's pump code), so the row
       is met at typical only.
   * - R13
     - The static error follows the pump's balance offset, which the delay trim cannot see, so
       the pump pulls the oscillator off the pulse by about 20 ps.
     - high
     - A signed balance trim ``bal[7:0]`` in the pump, from the pump's own bias, set by the same
       sign flop as the delay trim.
     - ``pfd`` bench ``balance_ps``, ``balance_code`` and ``balance_residual_ps`` at every corner
       and on the fixed-seed samples, and the ``lock`` bench's in-loop balance code and
       ``static_error_ps``.
   * - R14
     - The whole transistor loop costs about 7.5 CPU s a nanosecond, so no lock run fits 30
       minutes a corner.
     - high
     - The specification's two-run form: a settling run with the behavioural oscillator and
       dividers, then ten cycles of the whole transistor loop started in lock.
     - ``lock`` bench ``cpu_s`` and its parts at every corner.
   * - R15
     - The lock run kicked vctrl with an ideal current source and had no operating point at slow.
     - high
     - No source acts on the loop during a run. Presets are node voltages, held for the
       operating point and released in the first picosecond; the settling run's filter is held at
       the trim run's state for the operating point, moved to its own start and released at 1 ns,
       long before the pump is enabled. In the transistor run the filter nodes are free for the
       operating point (held if that fails) and held until 6 ns before the pump and injection
       start.
     - ``lock`` bench at every corner.
   * - R16
     - The lock window fires at about 5 ps.
     - medium
     - Window edges of 12 to 18 ps at every corner.
     - Not built yet: the ``lock_window`` resizing and its rows.
   * - R17
     - The sign flop does not resolve at slow.
     - medium
     - A regenerative flop, and a bench that reads a level in every cycle at every corner.
     - ``pfd`` bench: with a 4 ns test cycle ``lead`` reaches a level at every corner. The 2 ns
       resolution case of a 1 ps input at slow is not run yet.
   * - R18
     - The pump's balance was measured from ideal drivers, not from the PFD.
     - medium
     - The balance figures come from the PFD driving the pump.
     - ``pfd`` bench. In the loop the pump balances about 21 ps earlier than on the bench at the
       bench's code, so the ``lock`` bench sets the balance code from balance runs in the loop
       (``balance_code``, ``balance_runs``, ``balance_charge_fc``).
   * - R19
     - A 6-bit balance trim covers a third of the mismatch spread.
     - high
     - ``bal[7:0]``, ±128 steps of at most 1 ps.
     - ``pfd`` bench ``balance_range_low_ps`` and ``balance_range_high_ps`` (about ±63 ps) and
       ``balance_step_ps``, which exceeds 1 ps near the untrimmed balance point and stands in
       the pending list.
   * - R20
     - Ten transistor cycles cannot show where the transistor loop settles.
     - high
     - The transistor run reports the tank's offset from the pulse plus the pump's net charge a
       cycle over Icp, averaged over its last five cycles.
     - ``lock`` bench ``tank_offset_ps``, ``pump_offset_ps`` and ``static_error_ps``.
   * - R21
     - The settling run at a 2.5 ps step costs about 5 CPU s a nanosecond.
     - high
     - Lift the step limit in the settling run and confirm the settled error at 2.5 ps.
     - ``lock`` bench ``cpu_settle_s``. The limit is 5 ps, because 1 ns moved the settled
       oscillator by 2.8 ps. The last 100 ns are not rerun at 2.5 ps, which ngspice cannot do
       within one transient; this stands in the pending list.
   * - R22
     - The retrim in lock turns injection off and trips the lock window.
     - high
     - The balance step keeps injection on, and the window is ignored after a delay step.
     - ``logic`` bench case ``temperature_ramp``: the retrim's delay steps (injection off,
       window ignored until 1 us after it returns) never dropped ``locked``.
   * - R23
     - Balance steps are read in the loop's overshoot.
     - medium
     - Each step waits in proportion to its size, all durations in 8 ns cycles.
     - ``model`` bench ``balance_residual_ps``: -0.46, -1.84 and 0.93 ps at typical, slow and
       fast. With the plan's 0.5 us acquisition the model's first balance step at typical was
       read while the loop still moved after a band search that ended far from the band's
       8.0 GHz point, and the search ended 7.6 ps off; acquisition is now 1.5 us.
   * - R24
     - The balance trim puts the loop where ``lead`` flips, 21 to 40 ps from zero phase error at
       the PFD, while the first pfd bench read the lock window as centred on zero.
     - high
     - The window's two arbiters sit on the sense outputs that the flop reads, so the window is
       centred on the flop's decision point by construction. The earlier reading of a window
       twice too wide and centred on zero was wrong, because the two samplers flipped together
       (R25).
     - ``pfd`` bench ``window_late_ps`` and ``window_early_ps``, measured from the ``lead``
       flip (R25).
   * - R25
     - The lock window has no width: ``early`` and ``late`` flip together, and the bench negated
       the early edge.
     - high
     - Two NAND-mutex arbiters of the sign flop's design on ``up_s`` and ``dn_s``, each with an
       rppd and cap_cmim delay on one input and a matched dummy on the other. The bench reports
       each edge less the ``lead`` flip, signed as found, with a unit test in both orders.
     - ``pfd`` bench (``signoff sim`` at each corner, schematic): late edge 15.4, 17.4 and
       11.9 ps and early edge -14.6, -16.6 and -12.1 ps from the ``lead`` flip at typical, slow
       and fast. The late edge at fast misses 12 ps by 0.1 ps and stands in the pending list
       (failure note on the window retune).
   * - R26
     - The PFD's reset has no delay, so the trailing pulse is partial and the charge slope
       falls to a third near balance.
     - high
     - Two inverters of delay in the reset, a reset stack built in both orders on each side so
       both pulses end alike, and latched, buffered sense outputs.
     - ``pfd`` bench at typical, slow and fast: overlap 69.1, 95.0 and 50.9 ps, swing 0.956,
       0.953 and 0.958 of the supply (row ``pfd_swing``), largest balance step 0.85, 1.19 and
       0.77 ps (row ``balance_step``, met at typical and fast; at slow it rests on the
       staircase's resolution). The local charge slope over ±30 ps is 0.26 to 1.50 of its mean
       against the 0.7 to 1.3 rows, which stand in the pending list (R43).
   * - R27
     - The pfd bench drives and loads the PFD unlike the loop.
     - medium
     - The top level's wire loads on every PFD output, the sense outputs and the logic inputs,
       and the pump's own gates.
     - Partly: the bench still drives ``ref`` and ``fb`` through two bench inverters, and the
       residual is computed from the code-0 staircase and the trim currents. The drive from the
       shaper and divider stages, with the residual simulated at the found code, comes with the
       bisection bench (R40).
   * - R28
     - The pump's up and down switches are driven through a NAND and a NOR, so their widths move
       apart with the P to N ratio, and the balance trim is a steady current into vctrl.
     - medium
     - Each output switch gate is driven from ``up_b`` or ``dn`` through two tapered inverters,
       and each dump switch from its own output switch's gate one inverter later. ``cp_en``
       steers the source currents and is out of the edge path. The trim leaves the pump in the
       balance trim part.
     - Drivers built: ``cp`` bench net charge 0.45, 0.71 and 0.46 fC at typical, slow and fast
       (0.42, 0.70 and 1.09 fC before), and the ``pfd`` bench's untrimmed balance 0.90, 1.72 and
       1.59 ps from the ``lead`` flip (-6.30 ps at typical before). The net charge misses its
       0.15 fC row and the slope at the found code is 3.42, 3.67 and 3.19 times Icp; both stand
       in the pending list. The trim is still in the pump.
   * - R29
     - Enabling the pump kicks the filter by 2.3 to 3.9 fC.
     - high
     - ``cp_en`` moves only the source currents between the switches and the dump node, through
       a copy of the closed dump switch, so no switch gate moves and the dump node keeps
       following vctrl (failure note on the dump node with the pump disabled).
     - ``cp`` bench rows ``pump_enable_charge`` and ``pump_idle_leak``: 1.18, 0.96 and 1.65 fC
       and 64, 51 and 94 nA at typical, slow and fast, against 0.3 fC and 2 nA (1.33, 1.07 and
       1.91 fC and 77, 59 and 114 nA with the pump before, on the same bench). Both come from the
       balance trim, still in the pump, and stand in the pending list until it leaves.
   * - R31
     - The lock bench fits the chain delay to ``fb`` with 4 fF on ``fb`` instead of the PFD.
     - high
     - The chain run that gives the loop's timing carries the PFD on ``fb`` and ``ref_out``, with
       the top level's wires on its outputs. The rest of the lock bench's fit is the lock proof
       issue's.
     - ``lock`` bench at typical (``signoff sim``, schematic): ``fit_error_ps`` 1.75 ps against
       6.8 ps with only the wire, and ``lock_typical`` met (failure note on the lock bench with
       the shared-reset PFD).
   * - R40
     - The pfd samples were budgeted at a quarter of their cost.
     - medium
     - Every flip found by bisection, samples at typical only.
     - Not built yet. The staircase bench costs 294, 304 and 287 CPU s at typical, slow and fast
       with the present PFD, against the 4 CPU minute goal.
   * - R41
     - A 2 ps sigma window fails its sample rows about 94 % of the time.
     - medium
     - Arbiters sized for about 1 ps sigma, RC and threshold chosen together.
     - Not met: the late and early edges spread by about 3.5 ps one sigma over the ten
       fixed-seed samples (pfd bench, ``--samples 10``). The sample rows stand in the pending
       list (failure note on the window arbiters' mismatch).
   * - R43
     - The bandwidth budget left out the pump's charge slope.
     - medium
     - The slope at the operating point held within 0.9 to 1.1 of Icp, and the model's
       bandwidth computed with the measured slope.
     - Slope not met: ``pfd`` bench ``charge_gain_ratio`` 3.42, 3.67 and 3.19 against 0.9 to 1.1
       (pending). The ``model`` bench takes the measured slope as the detector's gain, and the
       filter is sized for it (failure note on the loop filter).
   * - R44
     - A delayed sense edge can pass the end of the other sense pulse.
     - high
     - Sense latches set on each side's set edge and cleared after the falling reference edge.
     - The latches are built. Their row ``sense_monotonic`` comes with the balance trim in the
       sense path, which it guards.
