Design review table
===================

Every finding of the design reviews of dewfall-synth has a row here: the case that fails, how
serious it is, the fix (or why there is none), and the test or run that covers it. A row whose
test is not built or not met also stands in ``signoff/pending`` under the key given. Figures are
in the README and in *dewfall-synth: results*, each with the whole sign-off run that made it.

Severity: *serious* means a row of the specification fails or a check cannot fail; *moderate*
means a margin or a budget is lost, or a case is judged on less than it should be; *minor* means
a document, a test or the set-up is wrong and no figure is.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1 search leaves vctrl above the window
     - ss, N = 24: band 14 needs vctrl about 10 mV above vhi, band 15 is too fast, so the loop
       locks in phase with ``lock`` low for ever
     - serious
     - the search holds vmid; a verify count at vhi keeps the code or takes the next;
       tracking acts before lock
     - logic-bench case ``r1_top_of_step_ss``;
       ``tests/test_scenarios.py::test_target_in_the_top_third_of_a_step_locks_in_the_next_band``;
       ``make search``
   * - R2 cal_fail judged at vmid
     - ss, N = 16: f(0, vlo) meets the range row but cal_fail is set
     - moderate
     - cal_fail from counts at the window's edges
     - logic-bench case ``r2_band0_ss``
   * - R3 a slow band ramp holds a phase offset
     - a 17 % step ramped over 2 µs leaves 144 ps of standing error (191 ps at ss), over the lock
       threshold
     - serious
     - no ramp: the bits switch at once, boost (×1.2) is the reserve for 300 ns
     - ramp rows (blocks bench); logic-bench case ``top_band_step_ss``; ``make r3step``
       (transistors, outside the sign-off run)
   * - R4 a ramped binary carry passes far codes
     - 7 → 8 with ramped gates keeps all 15 units in for about 0.4 µs: −34 % and a slip
     - moderate
     - abrupt switching, every bit within 10 ps
     - osc bench, the 30 one-band steps at ss and ff (``step_excursion_max_rad``); one switch
       instant a step only (pending: ``review_R4_step_phase``)
   * - R5 the lock sampler had no inputs
     - up and dn pulse 50 to 70 ps in lock, so the sampler trips at 10 to 30 ps of error
     - serious
     - ``lk`` and ``lkd`` from the PFD through a replica of its reset path plus Δ
     - pfd deck at every point; rows ``sampler_threshold_pos``, ``sampler_threshold_neg``
   * - R6 losing the reference gives a false lock
     - the reference stops, ``lock`` stays high and vctrl falls to 0
     - serious
     - a watchdog on div_clk clears lock, sets ``lol`` and parks the loop
     - logic-bench cases ``ref_stuck_high``, ``ref_stuck_low``
   * - R7 a reference outside every band loops the search
     - cal_fail, then a new search every 0.5 µs; band 15 at vdd reaches about 13 GHz, past the
       divider
     - serious
     - cal_fail parks the loop; the dividers are rated for the ring's highest frequency
     - logic-bench cases ``ref_too_slow_tt``, ``ref_too_fast_tt``; osc bench ``f_max_ghz``;
       row ``divider_fmax`` (div deck at 16.1 GHz)
   * - R8 phase margin under 50° at the bandwidth edge
     - C1/C2 = 16 at the spread's corner: 48°
     - serious
     - C1/C2 = 24, bandwidth 9.3 MHz ×/÷ 1.3 from one bias
     - ``phase_margin`` over every band, N, vctrl position and R, C at ±15 % (blocks bench);
       row ``filter_margin`` and the planted fault ``lpf_swap``
   * - R9 static phase error with mismatch
     - four instances a group: about 11.5 ps on the worst of 20 seeds
     - moderate
     - 32 units a source group, a 20 to 30 ps reset pulse
     - ``static_phase_error_mismatch`` (mismatch bench, 20 fixed seeds); planted fault
       ``pump_group_short``; ``tests/test_expand.py``
   * - R10 jitter budgeted at typical
     - the ring's flicker jitter grows to 3.9 ps at 5.2 MHz of bandwidth
     - serious
     - the ring's budget set at the lowest bandwidth and worst corner
     - ``jitter`` at both temperatures of every corner (blocks bench); phase noise by source,
       ``make phase-noise``

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1 the slip count reads 7 or 9 in lock
     - the Gray count sampled on ref's rising edge meets its own transition
     - serious
     - the count is sampled on ref's falling edge
     - logic-bench case ``jitter_in_lock``; planted fault ``logic_slip_rising_edge``
   * - P2 the PFD has no reset at the search's hand-over
     - the PFD holds a stale edge when the pump takes over
     - moderate
     - ``rst`` on the PFD, released with the dividers on one ref edge
     - every lock case of the logic bench; the loop bench's transistor runs
   * - P3 a phase-error tail after a band step trips loss of lock
     - the sampler stays high past the 300 ns hold
     - serious
     - loss of lock needs 64 sampler-high cycles after the hold
     - logic-bench cases ``top_band_step_ss``, ``temperature_ramp_tt_n16/20/24``; ramp rows
   * - P4 a comparator's offset at the end bands blocks lock
     - band 0 or 15 with a comparator out of window all the time
     - moderate
     - the code stops at 0 and 15; ``below`` is ignored in band 0 and ``above`` in band 15
     - logic-bench cases ``end_band_low``, ``end_band_high``
   * - P5 the reference stops and the logic has no clock
     - every clk_ref flop stops with the loop running
     - serious
     - the div_clk watchdog (R6)
     - logic-bench cases ``ref_stuck_high``, ``ref_stuck_low``

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1 bandwidth under 5 MHz at the top of the window
     - ss 110 °C, band 15 at vhi: Kv/f 0.79 /V, about 4.7 MHz with the comparators' branches
     - moderate
     - none needed: judged at vlo, vmid and vhi of every band, the case gives 5.44 MHz and the
       sweep's lowest is 5.10 MHz
     - ``bw_low``, ``bw_high``, ``phase_margin`` (blocks bench);
       ``tests/test_loopmodel.py::test_review_l1_case``
   * - L2 the comparators' input filters load the loop filter
     - 2 pF behind 20 kΩ on vctrl, more than C2: −12 % of loop gain
     - moderate
     - 200 kΩ and 0.1 pF; every branch on vctrl in the model
     - strongarm deck ``input_branch_pf``; the ``.ac`` of vctrl in the blocks bench
   * - L3 the buffer's offset comes from its mirror
     - about 12 mV on the worst seed, 1.8 ps of static error at ss
     - minor
     - none: the buffer's share measured 0.15 ps, so the mirror keeps its form
     - row ``buffer_share_mismatch`` (mismatch bench at ss)
   * - L4 the ten-cycle run does not start in lock; its correction cannot fail
     - ss drifts 4.7 ps a cycle; a pump at a tenth of its current passes
     - serious
     - two runs from the PFD-held run's lock state, offsets of both signs; C1 must move by half
       of Icp·Σ|e|/C1 with the right sign
     - ``correction_ok`` (loop bench); ``tests/test_loop.py::test_correction_fails_a_weak_pump``
       and its siblings
   * - L5 count_error never looks at the divider
     - a counter dividing by 21 passes
     - serious
     - ring edges counted between successive divided edges
     - ``count_error``;
       ``tests/test_loop.py::test_count_error_catches_a_counter_of_n_plus_one_with_the_ring_on_ref``
   * - L6 the settling run stops before it has settled
     - two R1·C1 at ss, the error still falling
     - serious
     - at least three R1·C1, ``settled`` printed from the last ten errors against the ten before
     - row ``lock_settled``;
       ``tests/test_loop.py::test_lock_figures_of_a_run_still_moving_print_no_lock_figures``
   * - L7 start-up is never simulated
     - every deck starts from ``.ic`` on the ring and latches
     - serious
     - a power-up bench from vdd = 0 with no node set
     - power-up bench; rows ``powerup_ring``, ``powerup_bias``, ``powerup_bias_settle``,
       ``powerup_precharge``, ``powerup_v2i_settle``
   * - L8 outputs unloaded, the divider without latency
     - div, lock_sample, above and below drive nothing; the behavioural divider has no delay
     - moderate
     - the logic's input load on those nets; the latency measured in the held run and used
     - ``tests/test_loop.py::test_every_loop_deck_loads_the_logic_inputs``,
       ``test_divider_latency_known_answer``
   * - L9 block-deck checks gate nothing
     - a 0 from the pfd deck's R5 check or the divider's count would pass
     - moderate
     - the project's own rows for the checks the loop relies on
     - rows ``sampler_threshold_*``, ``comparator_kickback``, ``hold_settling``, ``precharge``,
       ``divider_fmax``; ``tests/test_deck_checks.py``
   * - L10 the pump's devices set the CI time
     - 57 minutes on 8 cores; 51 ngspice processes at once
     - moderate
     - matching groups as one unit with ``m`` on its device lines, expanded for mismatch alone;
       one pool of the machine's cores
     - ``tests/test_expand.py``; ``tests/test_cores.py``; the whole run's time

Review of the second landing and of its changes
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1 the V-to-I's ×16 mirror sets the jitter
     - ss 110 °C: 3.89 ps against 4, the V-to-I and bias 3.78 ps of it
     - serious
     - mirror ×4 with the reference side four times as wide; 100 kHz gate filters
     - ``jitter`` and ``jitter_stretch`` at every point; the noise log by device group;
       ``tests/test_blocks.py::test_v2i_keeps_the_dc_point_and_kv_of_the_x16_design``
   * - S2 boost doubles the bandwidth past 12.5 MHz
     - ff −20 °C, N = 16, band 2 at vlo with boost: about 19.5 MHz
     - serious
     - boost capped at 0.2 of the pump, judged with it on
     - ``bw_low``, ``bw_high``, ``phase_margin`` with boost off and on;
       ``tests/test_loopmodel.py::test_a_doubling_boost_breaks_the_bandwidth_row_where_a_fifth_holds``
   * - S3 the precharge cannot meet 200 ns behind R1
     - 467, 621 and 332 ns at tt, ss and ff
     - serious
     - a resistor and transmission gate across R1, closed by ``shunt`` while the buffer holds
     - ``powerup_precharge``; ``precharge`` (ugb deck); ``handover_step_mv`` (loop bench)
   * - S4 the V-to-I's bypass is timed from the bias current
     - ss misses by 22 ns; a 1 µs ramp ends the bypass early
     - moderate
     - the logic's ``pre`` holds the bypass through reset and the precharge
     - power-up bench with 100 ns and 1 µs ramps;
       ``tests/test_powerup.py::test_filter_bypass_holds_the_filters_until_pre_falls``
   * - S5 the band bank's off plates float
     - 0.13 to 0.25 % of drift over 20 ns after every band switch
     - moderate
     - a resistor keeper to vss on every bottom plate, R·Cb 2.9 ns
     - osc bench ``step_drift_max_pct``; ``make r3step``; the aim of 0.02 % is not met
       (pending: ``review_S5_step_drift``)
   * - S6 a change of N relocks too slowly and says nothing
     - track mode, 20 → 24: lock returns after 1.6 to 2.8 µs, ``lol`` never set
     - serious
     - a change of N restarts the loop and sets ``lol``
     - logic-bench cases ``n_change``;
       ``tests/test_ctrl.py::test_change_of_n_in_the_run_restarts_and_sets_lol``
   * - S7 the mismatch bench's spur misses most of the ripple
     - its worst seed reads −86 dBc where the blocks bench gives −62 dBc
     - moderate
     - each seed runs the blocks bench's ripple deck with its own cells
     - ``tests/test_mismatch.py::test_with_no_offsets_the_seed_ripple_is_the_blocks_benchs_within_1_db``;
       1.1 dB apart at ss 110 °C (pending: ``review_S7_seed_ripple``)
   * - S8 measurements that cannot fail
     - the ugb deck reads vmid at the sweep's index 4; the div deck's failed measures leave
       ``count_ok_fmax`` at 1; the loop bench exits 0 when a run beside it fails; tests skip
       without Icarus or ngspice and fall back to a fixed kit path
     - serious
     - each measurement guarded or mended
     - ``tests/test_deck_checks.py::test_div_count_with_the_half_rate_clock_under_threshold_fails``,
       ``test_ugb_tracking_read_at_each_tap``,
       ``tests/test_loop.py::test_the_bench_fails_when_any_of_its_runs_fails``,
       ``tests/test_powerup.py::test_bench_with_a_flat_trace_fails``,
       ``tests/test_setup.py::test_no_test_skips``
   * - S9 documents and the pending list
     - superseded figures; "on this change" names no commit; no install of ngspice
     - minor
     - every figure from one whole run of the landed code, with its commit
     - the README's results table and *dewfall-synth: results*; ``signoff/pending``
   * - S10 the whole run costs 460 CPU-minutes
     - 68.5 minutes on 8 cores; a 2-core machine would need almost four hours
     - serious
     - cut simulated work, not coverage
     - the whole run's wall and CPU time printed by ``.ci/run``; ``tests/test_cost.py``
   * - S11 the Python tree hides the model
     - 23 modules on six floors; ``blocks.py`` and ``loop.py`` import each other
     - minor
     - the model as its own package, ``dewfall.model``
     - ``tests/test_imports.py`` (no bench or ngspice import in ``dewfall.model``, no circle)
   * - S12 the main job needs an earlier install
     - ``make loop`` on a fresh machine runs before numpy, scipy or control are installed
     - minor
     - the Makefile installs the Python packages on first use
     - ``tests/test_setup.py`` (a dry ``make -n`` of every target installs first)
   * - T1 a shorted R1 destabilises the buffer in hold
     - ss 110 °C: the buffer's output pole falls under its crossover, a 0.1 V step settles in
       300 to 400 ns
     - serious
     - the shunt is a transmission gate in series with 470 Ω
     - ``hold_settling``, ``precharge``, ``powerup_precharge``;
       ``tests/test_ugb.py::test_shunt_path_within_its_band``
   * - T2 a complementary switch on the off plates removes the band
     - a plate held to a rail through a low resistance is an AC ground
     - serious
     - a weak keeper, R·Cb 2 to 5 ns
     - range, overlap and steps with the keepers in;
       ``tests/test_osc.py::test_every_off_plate_has_a_keeper_to_vss_of_two_to_five_ns``
   * - T3 without boost the ss top-band step has no reserve
     - ss 110 °C, N = 24, 14 → 15: peak 0.70 of a period
     - moderate
     - boost stays at ×1.2; loss of lock after 64 sampler-high cycles
     - bandwidth rows with boost on; logic-bench case ``top_band_step_ss``; ``make r3step``
   * - T4 parking on a change of N breaks the preset and hold modes
     - tt, preset, 20 → 24: the loop stays off until a second write
     - serious
     - a write that changes N restarts the loop; the written mode decides
     - logic-bench cases ``n_change`` in every mode
   * - T5 the named cuts do not reach 240 CPU-minutes
     - the named cuts give about 270 CPU-minutes
     - moderate
     - each cut listed with its saving measured on one deck, before the work
     - *Sign-off run's cost* in the design notes; the whole run's CPU time

Review of the third landing and of its changes
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1 the flow is out of the sign-off run
     - the RTL gained ``pre``, ``shunt`` and the change of N after the flow's last run, and three
       binding rows read "met" from old code
     - serious
     - the flow bench and its layout fault in every run
     - rows ``slack_setup``, ``slack_hold``, ``route_clean`` and the fault ``flow_period_in_ns`` in every sign-off run
   * - U2 a returning reference can leave the loop running with no loss of lock
     - preset, locked, the reference stuck high 17 or 33 periods: ``wd`` clears on div_clk and
       ``lol`` never rises
     - serious
     - ``lost`` set at once and released through two clk_ref flops
     - not built (pending: ``logic_ref_return_race``)
   * - U3 the SDC exempts every crossing
     - a clock-to-clock ``set_max_delay`` and ``set_false_path -hold`` cover the unsynchronised
       watchdog paths too
     - serious
     - exceptions only on the synchronisers' first flops, the watchdog's set and the counters'
       clears
     - not built (pending: ``review_U3_sdc``)
   * - U4 the band bits reach the bank up to 21 ps apart
     - routed database, slow corner, 7 → 8: 19.7 ps between the band ports
     - moderate
     - the bits retimed at the bank by matched flip-flops on one edge
     - not built (pending: ``review_U4_band_retiming``)
   * - U5 the listed miss passes on a crash
     - with ngspice off the PATH, the strict xfail reports XFAIL
     - minor
     - the expected failure is the circuit's assertion alone
     - ``tests/test_ugb.py::test_listed_miss_without_ngspice_fails``, ``test_listed_miss_without_the_kit_fails``
   * - U6 a fixed kit path returned
     - ``dewfall/noise.py`` and ``tests/conftest.py`` fall back to a fixed PDK path
     - minor
     - both refuse to run without ``PDK_ROOT``
     - ``tests/test_ugb.py::test_kit_fixture_refuses_without_pdk_root``, ``tests/test_noise.py::test_kit_startup_refuses_without_pdk_root``, ``tests/test_r3step.py::test_corner_refused_without_pdk_root``
   * - U7 the flow bench's worst-of-corners pick has no test
     - ``min`` turned to ``max`` passes all flow tests
     - minor
     - unequal slacks in both corner orders
     - ``tests/test_flow.py::test_worst_of_corners``
   * - U8 the sign-off run does not fit a smaller machine
     - 416 CPU-minutes on one host, 14 runs stopped and ran again; a 2-core machine needs 208
       minutes
     - serious
     - each deck set so that its first run ends; the simulated work cut
     - no retry path in the benches (a run that stops fails its bench); the whole run's wall and CPU time printed by ``.ci/run``; the 200 CPU-minutes on the slowest host are not shown (pending: ``ci_time``)
   * - U9 documents show superseded figures as current
     - the lock plot from 3a9ef73 names 9972eac; two highest frequencies; two slacks
     - minor
     - every figure from one whole run of the landed code, with its commit
     - the README and *dewfall-synth: results* from the run named there
   * - V1 the 200 CPU-minute budget has no named path to it
     - ngspice must fall from 385 to about 131 CPU-minutes, and only about 50 are named
     - serious
     - the cuts listed with their savings, the flow counted twice
     - *Sign-off run's cost* in the design notes
   * - V2 the budget's host clause defeats its 2-core aim
     - 320 CPU-minutes on one host is 416 on another
     - serious
     - 200 CPU-minutes on a host as slow as CI's slowest, about 155 on the faster
     - the whole run's CPU time with its host named
   * - V3 the retiming flops have no room in the 10 ps
     - the ring's own switches use 5.5 to 7.1 ps, a flop's rise and fall differ by 4.5 ps
     - moderate
     - bit drivers sized for equal delay; the flops given a stated share
     - not built (with U4)
   * - start-up at ss, −20 °C
     - ``rst_n`` released as the ramp ends: the bias settles after the precharge, no lock in 1.5 µs
     - serious
     - ``rst_n`` held low 1 µs after power-up
     - not built (pending: ``powerup_ss_cold``)
