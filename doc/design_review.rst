Design review
=============

The plan was reviewed before any circuit existed by reviewers who had only the
specification and the plan. Each finding below was worked as a concrete case,
by hand arithmetic, the kit's model parameters and cycle-level loop sums. The
plan carries every fix. A second reading of the plan added cases R1 to R5.

A test that is not built yet says so, and its part stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - At ss, -40 C and 1.71 V the ``pfet_01v8`` threshold (about 0.94 V, 1.05 V at twice
       minimum length) is above VDD/2, so both starving devices sit in
       subthreshold at the reset point, band search counts almost nothing and
       the loop peaks by about 8 dB.
     - blocking
     - Both starving devices are ``pfet_01v8_lvt``; the reset level stays VDD/2.
     - ``vco`` bench prints K_P at ``vcp`` = VDD/2 at every corner; the
       crossings run outside CI (README, Crossings). The model runs at the
       crossings are not built yet.
   * - DR2
     - A binary 3-bit bank cannot give eight equal bands of 24 % with 5 %
       overlap. The first two bands leave a gap of about 5 %.
     - blocking
     - Each band spans about 1.6:1 of ``vci``, with a first binary step of at most
       1.33, for at least 20 % overlap and a 5:1 span.
     - ``vco`` bench over every band at three corners (``range_low``,
       ``range_high``, ``band_overlap``).
   * - DR3
     - Three count windows can leave the target outside the chosen band. At tt,
       N = 12 keeps a band whose top is 592 MHz, so ``vci`` rails with
       ``cal_error`` clear.
     - blocking
     - A fourth window on the neighbouring band, the band nearest the target
       in ratio is kept, and wide bands leave at least 9 % margin.
     - ``vco`` bench prints ``margin_min_pct``; the logic bench's ``switch*``
       cases put the target halfway between two bands; the model bench's
       ``lock_time`` at every N and corner.
   * - DR4
     - Δcount falls to 9.6 at N = 8, under the ``cal_error`` floor, and
       free-running windows are each off by one count.
     - serious
     - 80-cycle windows opened on an fb edge, K_P about a third of K_I, a
       floor of 6, pump currents the same for every N.
     - Logic bench cases ``n8``, ``n9``, ``n16`` and ``window_phase``; the
       model bench's ``bw_low`` and ``bw_high`` over N = 8 to 16.
   * - DR5
     - With a 1 ns UP/DN delay, DN charge reached the outgoing C2 when fb led by
       more than 0.85 ns, so a -2 ns step decayed 25 % slower.
     - serious
     - UP and DN reach the pumps through a 2.5 ns delay; the model carries the
       clip beyond 1.9 ns; the lock bench starts with fb late.
     - ``make dr5`` (pump and filter run with fb leading by 0.5, 1, 2 and 4 ns).
       At tt on the schematic, after the pump gating repair of F1, the held
       charge over I_P e was 1.11, 1.05, 1.00 and 0.82 (0.86, 0.92, 0.94 and
       0.80 before it). The excess at the 0.5 ns lead is not attributed yet,
       and the other corners were not rerun. ``lock`` starts with fb late. The
       model's clip follows from its own timing; the model bench prints the
       held charge over I_P e at the same four leads (``clip_ratio_*``).
   * - DR6
     - The duty integrator averaged the gated output, ran to its rail while
       ``oe`` was low, and stopped ``clkfb``.
     - blocking
     - The integrator senses the ungated node and is preset while ``pre`` is high.
     - ``make dr6`` (PVA with ``oe`` low for 8 us, then high, at ss_hot and
       ff_cold). On the schematic, with the duty bench before its speed-up,
       ``clkfb`` kept every edge, ``clkout`` stayed low, and the first 100 cycles
       after ``oe`` rose had 50.2 % (ss_hot) and 49.4 % (ff_cold) duty. The
       current bench's ``oe`` mode was run only at tt, with ``oe`` low for 400 ns.
   * - DR7
     - Loss of the reference was invisible: DN stayed high, the ring was pumped
       to a stop and ``lock`` stayed high.
     - serious
     - A monitor clocked by fb sets ``ref_lost``, drops ``lock`` and forces
       ``pfd_en`` low; the register port runs on a host clock.
     - Logic bench cases ``ref_stop``, ``ref_stop_park`` and ``ref_absent``
       on the model. The held frequency is not met (see R4).
   * - DR8
     - A relock or ``NDIV`` write restarted at band search without the
       precharge settings, picking a band four steps too fast.
     - serious
     - Every relock and ``NDIV`` write starts from precharge; analog controls are
       decoded from the sequencer state; ``oe`` falls before the ratio changes.
     - Logic bench cases ``ndiv_locked``, ``ndiv_midway``, ``ndiv_invalid``,
       ``lost_relock`` and ``lost_hold``.
   * - DR9
     - The transistor lock run was underestimated at 20 to 30 minutes on one
       thread, and the whole CI came to about 250 CPU-minutes.
     - serious
     - The run time is measured first on a 200 ns run; the settling run stays
       in CI only below 20 minutes a corner.
     - ``make timing-run``; figures and the decision in the README.
   * - DR10
     - The supply TIE budget left out the loop's \|1 - H\| of about 1.2 at 10 MHz.
     - minor
     - The budget carries the closed-loop factor.
     - ``supply_tie`` in the model bench at every corner, worst over N.
   * - R1
     - Once the ring is drawn, the locked rows would still judge the bare
       schematic ring, which can run 1.7 times faster than the extracted one,
       so ``range_high``, duty and the supply rows would be blind to the layout.
     - serious
     - Once drawn, the ``vco``, ``duty``, ``model`` and ``lock`` benches take the
       ring extracted from the current layout and fail when it is missing.
     - The ring has its ``layout`` key in ``signoff/pll.toml``, so the four
       benches simulate its extraction at every corner (their logs name the
       extracted netlist); ``benches/run_local.sh`` stops when
       ``build/extracted/ring.spice`` is missing.
   * - R2
     - Charge left on the ``vcp`` node (proportional gates, pump drains, wire)
       is carried across each C2 swap, biasing the gain measurement and the
       trim, so the bandwidth can exceed 5 MHz while the model passes.
     - serious
     - The ``vcp`` node capacitance is measured on transistors and carried, with
       its charge sharing at each swap, in the model's calibration and loop.
     - The model carries the node (measured with both C2 switches open) and
       its sharing at each swap; the trim constants carry the same factor.
       ``model_agreement`` in the ``lock`` bench.
   * - R3
     - With a ring that just meets the tuning span, the band search at VDD/2
       picks an outer band whose centre is 26 % from 800 MHz, sets
       ``cal_error`` on a healthy part and locks with no drift margin.
     - serious
     - The outer bands' frequencies at VDD/2 must lie within half a band step
       of 400 and 800 MHz, or beyond them, at every corner.
     - ``vco`` prints ``reach_high_pct`` and ``reach_low_pct``, held at 0 or more by
       goals in ``signoff/pll.toml``.
   * - R4
     - After a loss of the reference, N + 2 fb edges take 360 ns, in which DN
       pulls ``vci`` by about 0.27 V and ``vcp`` to the rail, so the held
       frequency is far below 800 MHz.
     - serious
     - With the loop closed, ``ref_lost`` trips on the third fb edge without a
       reference edge, and the monitor forces ``ph_run`` low with the reset C2
       selected.
     - The logic trips on the third fb edge once the loop is closed and
       forces ``pfd_en`` low (logic bench ``ref_stop``). Forcing ``ph_run``
       low does not help, because the phases act only on reference edges,
       so the held C2 keeps the level DN drove it to. Listed as
       ``ref_lost_monitor``.
   * - R5
     - With ``pfd_en`` low both sampling flip-flops read 0, so ``wide`` is low
       and ``lock`` asserts after 16 cycles with the loop open.
     - serious
     - ``lock`` and its counter are held clear while ``pfd_en`` is low, and the
       sequencer defines what raises ``pfd_en`` when the reference returns.
     - ``lock`` and its counter are cleared while ``pfd_en`` is low; with
       ``auto_relock`` clear the sequencer parks with ``pfd_en`` low until the
       host writes ``CTRL`` or ``NDIV`` (logic bench ``ref_stop_park``).

Review of the first loop
------------------------

The first transistor loop was read as a designer reads one (netlists, benches,
lock and tuning waveforms, sign-off figures), which gave F1 to F5. A reviewer
with only the specification, the changed plan and the first loop's figures then
worked cases through the changes, which gave F6 to F9.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The settling runs held -120 to -129 ps at tt, because about 1.8 fC
       reached C1 each cycle while UP and DN overlapped, and I_I = 14 uA
       cancels that only at 128 ps.
     - blocking
     - Every output switch of both pumps is driven by the inverter of a
       complementary pair from a sharpened copy of UP or DN, so UP and DN
       switch with edges of the same speed (see the pump edge-skew note of
       the design failures). Every unit leg of both pumps is cascoded and
       each mirror diode sits at its legs' drain level, so UP and DN match
       within 2 % while both conduct, at every output level and corner (the
       pump mismatch note). The standing error is held to 25 ps at every
       corner.
     - ``benches/cp.sp`` prints the mismatch with both sides on
       (``overlap_mismatch_*_pct``); ``make offset`` prints the pump, detector
       and leakage parts in fC and ps at each corner; ``lock_typical`` and
       ``lock_corners``.
   * - F2
     - The bands are about 4:1 wide, K_I is 1.7 GHz/V at 800 MHz, and the
       frequency at VDD/2 spreads nearly 4:1 over the crossings, so
       ``outer_reach_low`` misses at ff_cold.
     - serious
     - Each stage's integral device is degenerated by a 0.6 kohm n-diffusion
       resistor and its proportional device by its own 1.8 kohm, so each
       current follows its gate drive about linearly. On the extracted ring
       ``outer_reach_low`` and ``outer_reach_high`` are met at the three
       corners, and the supply sensitivity is at most 0.19 there. The 2:1
       spread (3.05:1 over the corners and crossings on the extracted ring),
       bands of 1.6:1 to 2:1 (2.9 to 4.0:1) and K_I of 0.8 GHz/V (1.02 to
       1.46 GHz/V) were not reached in five recorded attempts: with VDD/2 on
       the gate the lvt PMOS has 0.18 V of overdrive at ss, -40 C against
       0.40 to 0.63 V elsewhere (the ring corner-spread note). At ff_hot_low
       the extracted ring's supply sensitivity is 0.34.
     - ``vco`` bench at three corners and both crossings; the outer-reach
       rows; the fault with the band bits swapped fails ``band_order`` (it
       failed ``band_overlap`` while the bands were narrower).
   * - F3
     - Every schematic was written by a program, so the schematic was not
       the source.
     - serious
     - The generators are removed; each ``.sch`` is the source and is edited
       as a schematic.
     - Reading the tree (``cells/``, no schematic writer in ``tools/``).
   * - F4
     - The ``vcp`` node holds 0.39 pF beside the 0.94 pF C2, so each swap
       carries about 29 % of the last proportional step into the next.
     - serious
     - The model carries the node's capacitance, measured on transistors at
       each corner, and its charge sharing at each swap.
     - The model bench measures the node at each corner; the trim constants
       G_P and G_I carry the factor (h + a/(1 - a))/h; ``model_agreement``
       in the ``lock`` bench.
   * - F5
     - Sign-off took 34 minutes on 8 cores, 30 of them in the lock bench,
       before the model, logic, layout and flow benches exist.
     - serious
     - The settling and transistor runs of a corner run side by side; the
       whole of CI stays under 45 minutes on 8 cores.
     - Bench and CI times recorded in the README.
   * - F6
     - With a first step of 1.33 the bank spans only 3.31:1 at fixed
       controls, so with a 2:1 spread the bands cannot straddle 400 and
       800 MHz at every corner.
     - blocking
     - Each unit at least 0.43 of the fixed load (first step 1.43), sized on
       the extracted ring, bands of 1.6:1 to 2:1.
     - The unit is 8 um against the stage load. On the extracted ring at
       VDD/2 the first step is 1.41 to 1.46 and the bank 4.0 to 4.6 over the
       three corners (model bench). ``vco`` bench and the outer-reach rows on
       the extracted ring.
   * - F7
     - N_CAL taken from band 0 at VDD/2 at ff_cold becomes 6, and a code-8
       calibration step moves ``vcp`` only 0.097 V, leaving Δcount on its
       floor of 6 at ss_hot.
     - serious
     - N_CAL = 4 from the fastest fb the logic counts, idle states on the
       slowest band, a calibration code sized for 0.2 V on the measured
       ``vcp`` capacitance.
     - N_CAL = 4, idle states on band 7 and ``CAL_CODE`` = 13 are
       parameters of ``pll_ctrl``. Logic bench cases ``n8_ss_hot`` and
       ``n16_ss_hot``; the model bench prints Δcount at N = 8 and 16 at each
       corner. The count clock's slack comes with the flow.
   * - F8
     - With K_I near 0.45 GHz/V the same β_I needs ``ii`` = 57 at tt and 66
       at ss_hot, past the 6-bit 63.
     - serious
     - K_I between 0.55 GHz/V at ss_hot and 0.8 GHz/V at tt; both codes
       checked in range at N = 8 and 16 at every corner.
     - K_I stays at 1.0 to 1.5 GHz/V (F2), so the codes sit low rather than
       high: the model bench prints the trimmed ``ip`` and ``ii`` at N = 8
       and 16 and ``codes_clamped`` at each corner, and a code that clamps
       fails its logic bench case.
   * - F9
     - The slow pole at z = 0.9415 leaves -61 ps of tail over cycles 41 to 60
       from a 2.3 ns start, and a current mismatch is not shrunk by a larger
       I_I, so the lock row and the CI time could not both hold.
     - serious
     - A 25 ps standing budget, a settling run of 80 reference cycles, and
       the two runs of a corner side by side.
     - ``lock_typical`` and ``lock_corners``; bench times in the README.

Review of the built loop
------------------------

The loop with its logic, model and drawn ring was read again, and the ``vco``
and ``model`` benches were run at two more points of the specified box on the
extracted ring: slow and cold at 1.71 V and fast and hot at 1.71 V. That gave
G1 to G6. A reviewer with only the specification, the changed plan and the
built loop's figures then worked cases through the changes, which gave G7 to
G10. The slow and cold point became the fourth locked corner, ``ss_cold``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - At ss_cold the extracted ring's bands at VDD/2 run 380 down to
       69 MHz, so the band search sets ``cal_error`` from N = 11 up, lock
       takes up to 8.58 us, the bandwidth falls to 2.19 MHz and
       ``zero_position`` reaches 0.244.
     - blocking
     - ``ss_cold`` is a locked corner of both limits files. The ring has a
       high current range, a switched second starving pair in each stage,
       which the band search takes only where the fastest low band falls
       short of the target by more than the band tolerance.
     - Every row at the four corners in CI, with ``outer_reach_high``,
       ``outer_reach_low``, ``band_step`` and ``band_target`` on the
       ``vco`` bench; the fault with the range switch tied off fails
       ``outer_reach_high``.
   * - G2
     - ``lock_time`` holds by 2 % and ``bw_low`` by 2.4 % at ss_hot, because
       the calibration takes 5.0 to 5.4 us of the 8 us.
     - serious
     - A shorter calibration at the same count resolution and a trim centred
       at every corner.
     - ``lock_time`` and the bandwidth rows at four corners; the logic
       bench's lock limit of 7.2 us.
   * - G3
     - At ss_cold N = 14 did not lock within 30 us while N = 13, 15 and 16
       did.
     - serious
     - The reference-loss monitor sampled a toggled reference bit on ``fb``
       and read two toggles as none while ``fb`` ran slower than the
       reference during pull-in, so it tripped and parked the sequencer. It
       now samples a Gray-coded count of reference edges (the
       reference-loss false-trip note).
     - Logic bench cases ``n8_ss_cold`` to ``n16_ss_cold`` with the block
       figures fitted at ss_cold; the model bench at ss_cold.
   * - G4
     - On loss of the reference the held C2 keeps the level that DN drove
       it to, so the ring runs about 15 % slow.
     - moderate
     - The held C2 goes to the reset level when the monitor trips.
     - ``ref_loss_hold`` and ``ref_loss_relock`` at four corners.
   * - G5
     - The ring's own targets (a 2:1 spread, bands of 1.6:1 to 2:1, K_I of
       0.55 to 0.8 GHz/V, supply sensitivity 0.3) are out of reach for a
       supply-referenced PMOS-starved ring.
     - moderate
     - The ring's speed and bank are sized around the spread (outer reach,
       band step, targets) and the supply sensitivity follows from the
       supply TIE row (0.45).
     - The outer-reach, ``band_step`` and ``band_target`` rows and
       ``supply_tie`` at four corners; the ``vco`` bench prints the supply
       sensitivity of both ranges.
   * - G6
     - The benches import each other in a circle, and the logic bench keeps
       its own copy of the model core.
     - minor
     - One shared bench module and one model core.
     - Not built yet.
   * - G7
     - Releasing the held C2 on loss of reference leaves the integral
       charge that DN delivers before the trip, about 3 % of the frequency.
     - serious
     - Bound the integral charge before the trip as well.
     - ``ref_loss_hold`` with the integral pump at 1.25 times its trimmed
       current.
   * - G8
     - A uniformly stronger ring needs about 2.5 times the current at every
       corner, which costs power at tt and supply sensitivity at
       ff_hot_low.
     - serious
     - A current range bit that only slow corners use.
     - The ``vco`` bench prints ``f_boost_mhz`` and both ranges' supply
       sensitivity; ``power`` at tt in the ``lock`` bench.
   * - G9
     - With the outer reach alone the band steps may grow past what the band
       tolerance of 4/3 brackets, so ``cal_error`` is set at random on a
       healthy part.
     - serious
     - Every adjacent step at VDD/2 at most 1.68, each N's target within
       4/3 / 1.03 of some band.
     - ``band_step``, ``band_target`` and ``band_order`` (each band code
       slower than the one before) on the ``vco`` bench at four corners; the
       logic bench's switch cases; the ``band_bits_swapped`` fault.
   * - G10
     - Counting both edges of ``fb`` does not double the count's resolution,
       because ``fb`` has a 25 % duty.
     - serious
     - Count both edges of a 50 % signal.
     - The logic bench's Δcount against the model at N = 8 and 16, and
       ``bw_low`` at four corners.

Review of the calibrated loop
-----------------------------

The loop with the high current range, the both-edge calibration, the held
frequency on a reference loss and the logic through the stock flow was read and
run again. The sequencer's lock states, the detector's pulse limit, the flow's
constraints and the CI figures were read, and the loop's answer to a supply
step was worked through a discrete model of the sample-reset loop. That gave
H1 to H4. A reviewer with the specification, the changed plan and these
findings then worked cases through the changes, which gave H5 to H9.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - A supply step inside the specified range stops ``clkout``. At
       ss_cold, N = 16, a 90 mV step holds the phase error above 1 ns for
       13 cycles, so the sequencer drops ``lock`` and ``oe`` and, with
       ``auto_relock`` set, calibrates again for about 6 us.
     - serious
     - In lock a lost lock sets ``lost`` and drops ``lock`` while the loop
       stays closed on its codes and ``oe`` stays high. The sequencer
       calibrates again only when lock has not returned within the relock
       window with ``auto_relock`` set.
     - The model's supply-step case at four corners, N = 8 and 16, gated
       by ``step_oe_drops``; the logic bench's ride-through cases.
   * - H2
     - The detector's pulse limit in lock (1.35 ns at ff_cold) also bounds
       the loop's own correction, so a frequency step above 1.8 % cannot be
       held there.
     - moderate
     - The limit ends a pulse only after at least 1.3 times the largest
       error of the supply-step case at every corner.
     - ``limit_over_step`` at four corners; ``benches/pfd.sp`` prints the
       limit; ``ref_loss_hold`` with the longer limit.
   * - H3
     - A part calibrated cold and heated in lock keeps the high range,
       whose supply sensitivity at ss_hot is 0.77.
     - moderate
     - Measure the supply TIE of that state.
     - The ``model`` bench's heated part at ss_hot, calibrated on the
       ring's -40 C table and heated in lock, gated by ``tie_heated`` and
       ``heat_oe_drops``.
   * - H4
     - A CI time in minutes is not stable between machines.
     - budgets
     - Each bench prints its ngspice runs and accepted time points, and the
       README gives them with the minutes of one clean-clone run.
     - The counts in every bench's log (``ngspice_runs``,
       ``accepted_points``); CI within its time limit.
   * - H5
     - The model's filter reset the idle C2 to a fixed VDD/2, while the
       circuit's VDD/2 divider moves by half of a supply step against the
       C2s. With the supply in the filter the model's supply TIE at
       ss_cold read 185.5 ps at N = 11.
     - serious
     - The model's filter takes the supply through the VDD/2 node's
       measured transfer (a one-pole fit of the ``vhalf`` deck at DC and
       10 MHz), and the node's capacitance to VDD grew from 11 to 32 pF.
     - The ``vhalf`` deck in the ``model`` bench at four corners;
       ``supply_tie`` and the supply-step case with it.
   * - H6
     - The heated high range misses the supply TIE, and ``outer_reach_high``
       at ss_cold leaves little room to weaken it.
     - serious
     - Cut the high range's sensitivity at constant current. The
       high-range integral device is 84/0.7 um, at the low range's length.
       At VDD/2 and ss_hot the sensitivity stays 0.79, because every
       starving device is in triode there (three attempts in the failure
       note on the heated high range); where the loop runs it is 0.23 to
       0.34.
     - ``tie_heated`` at ss_hot and ``outer_reach_high`` at four corners.
   * - H7
     - A ride-through must not keep a wrong frequency running, and a manual
       band write in lock moves ``clkout`` by a band step at once.
     - serious
     - Only losses by ``wide`` with every slip window at 16 ride through. A
       slip drops ``oe`` at once, and a band or range write in lock goes
       through ``STOP`` and ``CLOSE``.
     - Logic bench cases for a slip and a band write in lock.
   * - H8
     - The pulse limit followed ``lock``, so it was off in a ride-through,
       and a reference loss there left DN on until the monitor tripped.
     - serious
     - ``lim`` is a ``pll_ctrl`` output, high in the locked state including
       the ride-through.
     - The model's reference loss inside a ride-through, held by
       ``ref_loss_hold`` with the loss in lock; the logic bench's checks on
       ``lim``.
   * - H9
     - The logic's power in lock is not known, and ``fbq`` clocks both
       calibration counters in lock.
     - moderate
     - Gate ``fbq`` outside calibration and add a power row for core and
       logic.
     - ``logic_power`` from the ``flow`` bench's gate-level run in the lock
       case, and the goal ``core_logic_power_mw`` at 12 mW.

Review of the signed-off loop
-----------------------------

With every row on a bench, the design was read again as a designer reads it,
against the figures of a clean-clone CI run, and one reviewer worked cases by
hand through the changed design. That gave J1 to J7, and a later transistor
run of the start-up gave J8.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - J1
     - The budget's ring sits 2.4 dB from the 7.33 kT/P bound of any ring,
       and the phase-noise plot shows no flicker region.
     - serious
     - Check the budget's ring against one transient of the extracted ring
       with seeded white and flicker sources sized from ``.noise``, print
       the ring's figure of merit, and print the starving devices' closed
       form at 100 kHz. The plot's axis had cut the ring's curve at about
       12 kHz, and the budget's ring already carried the flicker.
     - The ``model`` bench at tt prints ``ring_l1mhz_isf_dbc`` beside
       ``ring_l1mhz_transient_dbc`` (within 3 dB, or the budget takes the
       transient's figure), ``ring_fom_db``, ``ring_bound_l1mhz_dbc`` and
       ``ring_closed_form_100khz_dbc``. CI run of commit 1c66453:
       -107.9 (ISF) and -107.3 dBc/Hz (transient) at 1 MHz, figure of merit
       -162.9 dB, closed form -85.9 against the budget's -84.5 dBc/Hz at
       100 kHz; the phase-noise plot redrawn from that run.
   * - J2
     - The duty rows are taken in bands 1 and 5 at VDD/2, never at 800 MHz
       and never in the high range that ss_cold uses there.
     - serious
     - The duty bench tunes each mismatch sample's ring to the code and
       ``vci`` that the band search keeps for N = 16 and N = 8.
     - ``duty_low`` and ``duty_high`` at four corners, eight samples each:
       47.85 to 50.87 % in the CI run of commit 1c66453, lowest at ss_cold,
       N = 16, high range band 0.
   * - J3
     - The heated part at N = 11 locks at ``vci`` = 1.297 V, past the ring
       table and the integral pump's range, on a band chosen by one count.
     - serious
     - A near tie in the band search (within 26/25 in ratio, inside the
       tolerance) goes to the slower code, whose lock point rises into the
       span as the part heats.
     - The ``heated`` bench stops on a heated lock point outside the table
       and prints ``heated_vci_margin_v``; both nearest codes are run at
       N = 11; logic bench cases at the switch points. CI run of commit
       1c66453: margin 8.6 mV; at N = 11 code 8 forced ends 37 mV past the
       table, the kept code 9 ends 0.172 V inside.
   * - J4
     - The heated part's cold calibration used the hot pumps and
       capacitors, and its loop dynamics were never checked.
     - serious
     - Every block is measured again at -40 C, the model calibrates on
       those figures, and the codes are forced while the ring heats in lock
       before a phase step.
     - ``heated_bw_low``, ``heated_bw_high``, ``heated_peaking`` and
       ``heated_zero`` at ss_hot. ``heated_bw_low`` misses (2.07 MHz in the
       CI run of commit 1c66453) and stands in ``signoff/pending``.
   * - J5
     - The model takes the supply into ``vcp`` only through the VDD/2
       reset level, and no supply case had met the transistors.
     - serious
     - The held deck measures both controls' share of a supply change with
       their real loads, and the model's filter carries each control's
       capacitance to ground.
     - ``vcp_drop_10mhz`` and ``vci_drop_10mhz`` in the ``model`` bench at
       four corners; ``supply_agreement`` against the transistor loop
       under the supply sine at ss_cold: 12.0 % in the CI run of commit
       1c66453.
   * - J6
     - The README's results table sat past line 60 behind an account of
       runs.
     - serious
     - The README opens with the IP, its diagram and the results table of
       one named CI run, and the history of runs stays in the failure
       notes.
     - Reading the README's first 50 lines, which hold the table of the CI
       run of commit 1c66453.
   * - J7
     - At the fast, hot, low-supply crossing the supply TIE reached
       102.9 ps at N = 14, past the 100 ps stretch row.
     - margin
     - Not built yet. The ring's sensitivity in the bands that this
       crossing keeps, or the loop's rejection at 10 MHz, is still to be
       changed.
     - Not run on this version.
   * - J8
     - At ss_hot the first gain step came before the pumps had settled,
       so the trim overshot the bandwidth.
     - serious
     - Four times the current in both mirrors and the cascode bias.
     - ``gain_step_settled``: 0.0006 % worst (CI run of 1c66453).

Review of the DLL's plan
------------------------

The plan of the quarter-cycle DLL was reviewed before any of its circuits
existed, with hand cases on the kit's Liberty delays, its matching
coefficients and the ring's measured corner and temperature factors. That gave
D1 to D5. The DLL is built at tt only, so each test below runs at tt, and the
other corners stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The half-rate detector compares modulo two periods, so a band whose
       line is longer than one period passes a sign check and the loop
       locks at three periods.
     - blocking
     - The band check reads ``early``, a flop on the reference edge that
       samples a fifth cell's tap, from the slowest band that any corner
       needs for N, and the loop only lengthens from the minimum delay.
     - ``false_locks`` of the ``dll`` bench at tt is 0 over N = 8 to 16
       and for forced starts in band 3 at 1.1 T and 1.9 T, where ``vctl``
       rests near 1.65 V with ``dwide`` high and ``vwin`` low. Logic bench
       cases at N = 8, 12 and 16 and a band too slow. ``START_BAND`` now
       follows the line's preset delay at the four corners (failure note on
       the start bands). Not run yet: ss_hot and ss_cold.
   * - D2
     - A band kept cold does not hold one period hot, because a starved
       stage speeds up about 1.8:1 from -40 to 125 C.
     - serious
     - The bias degenerates the control current, so the cell's delay at
       fixed ``vctl`` moves 1.07:1 at tt and 1.26:1 at ss over the range
       at 0.85 V (``dbias`` bench, schematic, outside CI).
     - ``heat_band_misses`` of the ``dll`` bench is 0 at tt's process and
       supply. Not run yet: the other corners.
   * - D3
     - The inverted clk/2, the sharp edge into the first cell and the
       detector's both-on time offset the lock.
     - serious
     - The reference comes from a flop of the toggle's kind through the
       line's own input buffer, and every cell takes its edge from the same
       kit buffer (failure note on the DLL core's line input).
     - The ``dll`` bench prints each cell's and the slave's delay against
       T/4 at every N in the band that the check leaves. At tt they lie
       within 9 ps on rising edges and 17 ps on falling edges, the first
       cell the shortest, and ``d4`` less the reference edge reads up to
       14 ps, against 1 ps and 4 ps: unmet, in ``signoff/pending``. Not run
       yet: the fastest and slowest band at 400 and 800 MHz.
   * - D4
     - Falling edges were not locked and the starving devices were too
       small for the random term.
     - serious
     - Equal band capacitance on both inner nodes, a replica bias, and
       starving devices of 7 and 21 um2 for about 1 % current mismatch at
       the lowest lock current (from the kit's coefficients, not a
       mismatch run).
     - The ``dll_mismatch`` bench, eight samples at tt (see the README).
       The inner inverters' ratio holds the four cells' rising and falling
       delays within 40 ps of each other at the lock points (failure note
       on the line's floor). Not run yet: the other corners.
   * - D5
     - ``dll_lock`` could rise with the strobe off centre or with no
       compares after an ``NDIV`` write.
     - serious
     - ``dll_ctrl`` starts after the PLL's ``lock`` and ``oe``, counts
       compares through ``dtick``, and grants lock after 16 clean windows
       with ``vwin`` inside.
     - ``early_locks`` of the ``dll`` bench is 0 at tt, with ``vctl``
       clamped 35 and 50 mV above the 800 MHz lock point leaving 50 and
       66 ps, where no compare reads clean. Logic bench cases for an
       ``NDIV`` write, a noisy ``dwide`` and stopped compares.
