# dewfall-synth: review table

Each finding of the design review of the plan (*Design review of the plan*, R1–R10) and each case
of the second review of the plan has its test or run here, with its status at the last run named.
"Open" means the test is named but not yet built or not yet met; every such item also stands in
`signoff/pending`.

## Design review of the plan

| finding | test or run | belongs to | status |
|---|---|---|---|
| R1 search leaves vctrl above the window | verify count at vhi in the logic (`band_search`, rule 7 of *dewfall-synth: the control logic*); logic-bench case `r1_top_of_step_ss` (target in the top third of a step above vmid, ss tables); `tests/test_scenarios.py::test_target_in_the_top_third_of_a_step_locks_in_the_next_band`; the search on transistors (`make search`) | logic, model, transistors | logic bench: locks on band 15 in 253 periods with vctrl inside the window; the search on transistors chose tt 10, ss 12, ff 7 in the whole sign-off run of 2fa1f58, the loop bench's preset bands now |
| R2 cal_fail judged at the window's edges | logic-bench case `r2_band0_ss` (target between f(0, vlo) and f(0, vmid)) | logic | met: locks on band 0, no cal_fail (logic bench, time model on the ss tables) |
| R3 slow band ramp holds a phase offset | bits switch at once (`osc` one-band steps); the ramp rows in the blocks bench with the measured tuning (`scenarios.ramp`); logic-bench case `top_band_step_ss`; one transistor run of a top-band step in lock at ss | oscillator, model, logic | ramps and the ss step on the model: see the blocks bench's rows; the transistor run of the step is not built (pending: `review_R3_transistor_step`) |
| R4 ramped binary carry passes far codes | `osc` bench: each of the 30 one-band steps, up and down, abrupt, printing `step_excursion_max_rad` and each step's bit skew | oscillator | runs in `signoff run` at ss and ff at each corner's own wire load and temperature (where both temperatures ran, the larger excursion was at the corner's own); 1.32 rad at ss 110 °C and 0.79 rad at ff −20 °C of ring phase (whole sign-off run of 9972eac; 0.86 and 1.13 in that of 3a9ef73); the bits switch within 6–7 ps (ring deck). Each step switches at one instant of the ring's phase, and a 5 ps shift moved one by 13 %, so the figure is one sample, not the worst over the phase (pending: `review_R4_step_phase`) |
| R5 lock sampler inputs and threshold | `pfd` deck: q = 0 at \|error\| <= Δ/2 and q = 1 at >= 2Δ, both signs, at tt, ss, ff | pfd, sampler | met at tt, ss, ff and at the four crossings (`pfd` deck, schematic; `make crossings`); the threshold of each sign is a row of the project's (`sampler_threshold_pos`, `sampler_threshold_neg`, 15 to 60 ps) at both temperatures of every corner: 25.5 to 39.6 ps in the whole sign-off run of 933186e |
| R6 losing the reference gives a false lock | logic-bench cases `ref_stuck_high`, `ref_stuck_low` | logic | met: lock cleared, lol set, pump off and hold at vmid within 4 periods |
| R7 reference outside every band; divider range | `osc` bench prints `f_max_ghz` (band 15, vctrl at vdd) at every corner; `div` deck counts at that frequency; logic-bench cases `ref_too_slow_tt`, `ref_too_fast_tt` | oscillator, dividers, logic | highest ring frequency 12.34 GHz (ff −20 °C, `osc`); the dividers count at 16.1 GHz at tt, ss, ff (`div` deck, held by the project's row `divider_fmax`) and at the four crossings, 3.76 GHz above the ring's highest at the least (`make crossings`); cal_fail once, then parked with nothing toggling (logic bench) |
| R8 phase margin at the bandwidth edge | `phase_margin` row over every band that holds each target, N, vlo/vmid/vhi and R, C at 0.85/1/1.15 of nominal independently, with the sampling lag (blocks bench, `dewfall/loopmodel.py`) | model | see the blocks bench's rows in the README |
| R9 static phase error with mismatch | pump groups of 32 units (one stack with `m`, expanded by `dewfall/expand.py` for the mismatch bench); the replica amplifier's pair and mirror as unit groups (`tests/test_cp_replica.py`); `static_phase_error_mismatch` row (mismatch bench, 20 fixed seeds, each FinFET its own `delvtrand`); the UP/DN mismatch of every seed in the bench's log; planted fault `pump_group_short` | cp, mismatch bench | static error met: 4.41 ps at ss (4.07 before the amplifier's units). UP/DN mismatch, worst seed: 3.17 % at ss against the 4 % budget taken at ss (6.63 % before), 3.72 % at tt, 4.26 % at ff, where the source groups set it. The fault (UP group 24 units of 32) gives 15.5 ps at ss and is caught (`signoff sim` of the mismatch bench on this change) |
| R10 jitter at the worst corner | `jitter` row at both temperatures at every corner (blocks bench, `dewfall/noise.py`: impulse sensitivity from 30 kicks and `.noise` at 30 bias points of the cycle, on BSIM-CMG's default noise parameters), phase noise by source in `doc/plots/phase_noise_tt.png` | model | see the blocks bench's rows in the README; the V-to-I's filter resistors set most of it |

## Second review of the plan (cases found by reading the plan)

| case | test or run | belongs to | status |
|---|---|---|---|
| 1 slip count reads 7 or 9 in lock | rule 2 of *dewfall-synth: the control logic* (Gray count sampled on ref's falling edge); logic-bench case `jitter_in_lock` (±10 ps, fixed seed); the planted fault `logic_slip_rising_edge` | logic | met: no loss of lock over 1000 periods; the fault is caught by the logic bench |
| 2 PFD has no reset at the search hand-over | `pfd` has an `rst` input; the logic releases `div_rst` and `pfd_rst` on one ref edge (rule 1), in every lock case of the logic bench; the loop bench's transistor runs release the dividers on a ref edge and the PFD after it | pfd, logic | met |
| 3 phase-error tail after a band step trips loss of lock | rule 3: 64 sampler-high cycles after the hold; logic-bench cases `top_band_step_ss` and `temperature_ramp_tt_n16/20/24`; ramp rows at N = 16, 20, 24 (blocks bench) | logic, model | met on the model: after the 15 → 14 step at ss the sampler stays high 100 periods in a row (hold 75, loss of lock at 64 more) |
| 4 comparator offset at the end bands blocks lock | rule 4: code stops at 0 and 15; `below` ignored in band 0, `above` in band 15; logic-bench cases `end_band_low`, `end_band_high` (comparator out of window all the time) | logic | met |
| 5 reference stops, logic has no clock | rule 5: watchdog on div_clk clears lock, sets lol, pump off, hold; logic-bench cases `ref_stuck_high`, `ref_stuck_low` | logic | met |

## Review of the first landing (L1–L10)

| finding | test or run | belongs to | status |
|---|---|---|---|
| L1 bandwidth under 5 MHz at the top of the window | `bw_low`, `bw_high`, `phase_margin` rows of the blocks bench, judged at vlo, vmid and vhi of every band that holds each target (log lines "at vlo/vmid/vhi"); `tests/test_loopmodel.py::test_review_l1_case` (the review's numbers typed in give 5.2 and 4.75 MHz) | model, lpf | not confirmed under 5 MHz: the review's ss, 110 °C, band 15, vhi case gives 5.44 MHz with the new comparator branches (the table's Kv/f there is 0.84 /V, not 0.79), the whole sweep's lowest 5.10 MHz (ss 110 °C, N = 24, band 15, vhi, R 0.85 and C 1.15 of nominal); no mend made, so the margin to the row is 2 % |
| L2 the comparators' input filters load the loop filter | comparators' input filters 200 kΩ and 0.1 pF; strongarm deck prints `input_branch_pf`; `.ac` of vctrl's impedance with every block on vctrl (`blocks.vctrl_branches`), used by the model | strongarm, model | 0.10 pF a comparator at tt (0.12 ss, 0.09 ff); the `.ac` fit gives 100.4 kΩ and 203 fF in series plus 6.3 fF (tt); a model of R1, C1, C2 alone reads the loop gain 1.1–1.4 % high; at most 0.116 pF at the four crossings (`make crossings`) |
| L3 the buffer's offset comes from its mirror | mismatch bench with the buffer in it: `buffer_offset_mv` and the project's row `buffer_share_mismatch` (the buffer's share of the static error at ss, at most 1 ps) | ugb, mismatch bench | met: 6.7 mV worst offset, 0.15 ps of static error at ss (seed 3), so the mirror keeps its form (`signoff sim` of the mismatch bench on this change) |
| L4 the ten-cycle run does not start in lock; its correction figure cannot fail | two ten-cycle runs from the PFD-held run's lock state beside the settling run, their errors counted from its settled error, offsets of both signs, the ring running 12 ns before the dividers' release (its bank settles) and the release scaled by the trim; `correction_ok` needs C1 to move by half of Icp·Σ\|e\|/C1 with the right sign and the error under 0.7 of its start; `tests/test_loop.py::test_correction_fails_a_weak_pump`, `…_a_wrong_sign`, `…_c1_standing_still`, `…_an_error_that_does_not_fall`, `test_correction_of_both_signs`, `test_cycle_start_trims_a_slow_ring_and_places_ref` | loop bench | met at tt, ss and ff in the whole sign-off run of 9a5f4c1: tt +49.8 → −2.5 ps (C1 +0.427 mV against 0.210 needed) and −50.0 → +8.1 ps (−0.344 against 0.190); ss +49.0 → +0.5 ps (+0.343 against 0.172) and −50.7 → +6.9 ps (−0.292 against 0.152); ff +49.5 → −7.0 ps (+0.505 against 0.269) and −50.2 → +6.5 ps (−0.501 against 0.278) |
| L5 count_error never looks at the divider | ring edges counted between successive divided edges; `tests/test_loop.py::test_count_error_catches_a_counter_of_n_plus_one_with_the_ring_on_ref` | loop bench | met at tt, ss, ff (whole sign-off run of 933186e): 20 ring edges in every divided period of both runs |
| L6 the settling run stops before it has settled | from the preset code with a frequency and a phase error, at least three R1·C1 (extended by one at a time while it moves), `settled` printed and held by the project's row `lock_settled`; lock figures only from a settled run; `tests/test_loop.py::test_lock_figures_of_a_run_still_moving_print_no_lock_figures` | loop bench | met at tt, ss, ff from 1.5, 1.5 and 2.3 mV below lock with no extension (whole sign-off run of 3a9ef73): the last-ten mean moved 0.15, 0.37 and 0.44 ps, each coming down to its static error; start errors 131.3–132.6 ps |
| L7 start-up is never simulated | power-up bench `powerup` at tt, ss, ff (vdd and the logic's supply ramped from 0 over 100 ns, the logic in reset, no node set inside the IP); rows `powerup_ring`, `powerup_bias`, `powerup_bias_settle`, `powerup_precharge`, `powerup_v2i_settle`; `tests/test_powerup.py`, with `test_filter_bypass_is_off_in_operation` and `test_filter_bypass_holds_the_filters_until_pre_falls` | all blocks | met: the ring starts on its own (87, 77, 85 ns at tt, ss, ff), the bias reaches its current (9.71, 7.92, 12.07 µA) and settles at 189, 216, 161 ns, the V-to-I at 224, 257, 180 ns, and vctrl and C1 are precharged at 107, 133, 77 ns, each the worse of a 100 ns and a 1 µs ramp (whole sign-off run of 9972eac); the V-to-I's bypass is held by the logic's `pre` and the filter's shunt closes while the buffer holds (S3, S4) |
| L8 outputs unloaded, divider without latency | a logic cell's input load on div, lock_sample, above and below in every loop deck; the V-to-I kept on vctrl in the settling deck, its output into a stand-in of the ring's load from the ring's own current in the tuning runs; the dividers' latency measured in the PFD-held run and used by the behavioural divider; `tests/test_loop.py::test_every_loop_deck_loads_the_logic_inputs`, `test_divider_latency_known_answer`, `tests/test_osc.py::test_tuning_point_frequency_and_power` | loop bench | met (`signoff sim loop` on this change): the ring's supply in the settling run 0.4689 V at ss against 0.4688 V in the IP's PFD-held run (0.401 against 0.467 V before, at tt), 0.4608 against 0.4604 V at ff; latency 99.0 ps at ss and 58.2 ps at ff, the behavioural divider within 2.1 ps |
| L9 block-deck checks gate nothing | the project's own rows in `signoff/dewfall.toml`: `sampler_threshold_pos`, `sampler_threshold_neg`, `comparator_kickback`, `hold_settling`, `precharge` (blocks bench, both temperatures of every corner) and `divider_fmax` (div deck, every corner); failing-input tests of the decks' own measurements in `tests/test_deck_checks.py` (each deck's own text against stand-ins of known answer: a sampler at 50/30 ps and outside the bracket, a comparator kicking a known charge and twice it, a single-pole hold, one that stops short and one with a slow tail, a divider counting N, N + 1 and one edge late); `tests/test_ugb.py::test_tail_keeps_its_current_at_vlo_when_cold` | pfd, sampler, strongarm, ugb, dividers | the tests found two measurements that could not fail, both mended: the pfd deck's bisection never ran its bracket's ends, and the ugb deck never looked at a window's end. `hold_settling` at ss −20 °C is 135.6 ns against 120 with the deck reading the taps at their operating point (153.3 before): the input pair of 48 two-fin units settled it in 24.3 ns but broke the model's fit of vctrl's loads and was taken back (pending; `tests/test_ugb.py::test_tail_keeps_its_current_at_vlo_when_cold` is a listed miss) |
| L10 the pump's devices set the CI time | every matching group one stack with `m` on its device lines (pump, buffer, comparators); `tests/test_expand.py::test_expanded_pump_carries_the_merged_currents` (expanded and `m` forms within 0.1 %, identical to six digits); every point started at once and every ngspice run through one pool of nproc tokens (`dewfall/cores.py`, `tests/test_cores.py`); the whole CI run's time | cp, ugb, strongarm, benches | the m form and the expansion test met; the whole CI run took 32.4 minutes and 250 CPU-minutes on 3a9ef73 (68.5 and 462 on fdc7b45), within the 45 minutes asked (see S10) |

## Review of the second landing (S1–S12) and of its changes (T1–T5)

| finding | test or run | belongs to | status |
|---|---|---|---|
| S1 the V-to-I's ×16 mirror sets the jitter | the `jitter` and `jitter_stretch` rows at both temperatures of every corner; the noise log's jitter by device group at every blocks point; `tests/test_blocks.py::test_v2i_keeps_the_dc_point_and_kv_of_the_x16_design`; `make flicker` (outside CI) | v2i, bias, model | met: mirror ×4 with the reference side four times as wide, 100 kHz gate filters of 400 kΩ and 4 pF, the bias's V-to-I output 80 µA; jitter 1.39 to 2.08 ps over the six points, 2.08 at ss 110 °C (was 3.89), the V-to-I and its bias 1.82 ps of it; `jitter_stretch` met at every point (whole sign-off run of 9972eac) |
| S2 boost doubles the bandwidth past 12.5 MHz | `bw_low`, `bw_high` and `phase_margin` over every case with boost off and on, the boosted currents measured by the cp deck at each R factor (blocks bench, `boost_ratio_max`); `tests/test_loopmodel.py::test_a_doubling_boost_breaks_the_bandwidth_row_where_a_fifth_holds` | cp, model | met: the boost branch is 0.2 of the pump; the largest bandwidth with boost on 12.13 MHz at ff −20 °C, the smallest 5.10 MHz at ss 110 °C, the smallest margin 58.3° (whole sign-off run of 9972eac; ×2 gave 19.4 MHz) |
| S3 the precharge cannot meet 200 ns behind R1 | `powerup_precharge` (power-up bench, both ramps); `precharge` from 0 V and from vdd with the shunt closed (ugb deck); vctrl's step at hand-over, `handover_step_mv` (loop bench, `dewfall/handover.py`); the logic bench's shunt rule in every case and `write_at_handover` | lpf, ugb, logic | met: a 470 Ω resistor and a 96-fin transmission gate across R1, closed by the logic's `shunt`; `powerup_precharge` 107, 133 and 77 ns at tt, ss and ff (was 469, 625, 333), `handover_step_mv` 0.063, 0.023 and 0.072 mV (whole sign-off run of 9972eac) |
| S4 the V-to-I's bypass is timed from the bias current | the power-up bench with 100 ns and 1 µs ramps (`powerup_v2i_settle`, `powerup_bias_settle`); `tests/test_powerup.py::test_filter_bypass_holds_the_filters_until_pre_falls`; the logic bench's `pre` rule in every case and `upset_in_lock_search`, `upset_in_lock_preset` | v2i, logic | met: the bypass is held by the logic's `pre` through reset and every precharge; `powerup_v2i_settle` 224, 257 and 180 ns and `powerup_bias_settle` 189, 216 and 161 ns at tt, ss and ff, the worse of the two ramps (whole sign-off run of 9972eac) |
| S5 the band bank's off plates float | `step_drift_max_pct` and `step_settle_max_ns` after the carry steps (osc bench); `make r3step`, the whole IP on transistors through a top-band step in lock at ss, 110 °C (outside CI, design notes) | ring, osc bench | in part: a resistor keeper to vss on every plate (R·Cb 2.9 ns); the drift is 0.038 % at ss, 110 °C and 0.079 % at ff, −20 °C against the aim of 0.02 % (whole sign-off run of 9972eac; 0.12 % without keepers; pending: `review_S5_step_drift`); R3 holds lock with boost off (peak 0.48 of a period, sampler high 27 cycles past the hold) |
| S6 a change of N relocks too slowly and says nothing | logic-bench cases `n_change` (N changed in lock, 20 → 24 and 24 → 16, in preset, search, track and hold modes, at tt and ss, each printing its relock time); `tests/test_ctrl.py::test_change_of_n_in_the_run_restarts_and_sets_lol` | logic | met: a write that changes N in the run restarts the loop and sets `lol`; relock in 0.44 to 0.92 µs, every case passing, 40 cases and no failure in the logic bench (`signoff sim` of the logic bench on the change); on the RTL before it, track mode missed the 375-period bound at tt both ways and at ss 24 → 16, and no case saw `lol` |
| S7 the mismatch bench's spur misses most of the ripple | each seed runs the blocks bench's ripple deck with its own cells; `tests/test_mismatch.py::test_with_no_offsets_the_seed_ripple_is_the_blocks_benchs_within_1_db` (ngspice, tt) and `test_seed_ripple_deck_is_the_blocks_benchs_with_the_seeds_cells` | mismatch bench | in part: the same ripple with no offsets; the spur within 0.02 dB at ff, −20 °C and 1.12 dB apart at ss, 110 °C, where the two benches take Kv from different bands (pending: `review_S7_seed_ripple`); worst seed −55.0, −56.4 and −53.2 dBc at tt, ss and ff (was −88.5, −86.3, −89.4; whole sign-off run of 9972eac) |
| S8 measurements that cannot fail | a failing-input test for each of the seven cases | tests, benches | in part: three of seven mended (`tests/test_ugb.py`'s listed miss simulates the circuit; `tests/test_powerup.py::test_settle_time_of_a_trace_that_never_left_its_tolerance_fails`; the logic tests fail without Icarus); four open (pending: `review_S8_checks`) |
| S9 documents and the pending list | the README's tables from one whole run of the landed code; the pending list's reasons | docs | in part: the datasheet and the model's API stand on the pending list; the README's loop table is from the whole run named there |
| S10 the whole run costs 460 CPU-minutes | the whole run's wall and CPU time, printed by `.ci/run` (`times`, and the ngspice ledger summed by `dewfall/cost.py`, `tests/test_cost.py`) | benches, pool | in part: 42.3 minutes and 320 CPU-minutes in the whole run of 9972eac, after the second review's repairs (32.4 and 250 on 3a9ef73, 60.5 and 436 on 70fd08e, 68.5 and 462 on fdc7b45): within the 45 minutes, over the 240 CPU-minutes (pending: `ci_time`); each cut and its saving in the design notes, *Sign-off run's cost* |
| T1 a shorted R1 destabilises the buffer in hold | `hold_settling`, `precharge` (ugb deck with the shunt closed), `powerup_precharge`; `tests/test_ugb.py::test_shunt_path_within_its_band`, `test_shunt_leaks_under_a_nanoamp_when_open_at_ff_hot`, `test_shunt_charge_at_opening` | ugb, lpf | met: the shunt path is 453 to 694 Ω over the corners and the window (ugb deck, seven points on 187387f), 0.44 nA off at ff, 110 °C, 0.56 fC at opening; `hold_settling` at most 105.3 ns (ss −20 °C) and `precharge` at most 158.1 ns in the whole sign-off run of 9972eac |
| T2 a complementary switch on the off plates removes the band | range, overlap and band steps with the keepers in (osc bench); `tests/test_osc.py::test_every_off_plate_has_a_keeper_to_vss_of_two_to_five_ns`, `test_no_plate_is_held_through_a_low_resistance_or_to_vdd` | ring | met: a resistor to vss, never to vdd (a keeper to vdd moved the ring 1.3 to 1.5 % at each switch-off, scratch); `range_low`, `range_high`, `band_overlap` and their doubled-wire rows met at every point, the smallest overlap 83.1 % (whole sign-off run of 9972eac) |
| T3 without boost the ss top-band step has no reserve | the bandwidth rows with boost on; `top_band_step_ss` on the time model with boost set; `make r3step` (transistors) | cp, model | met on the model: with ×1.2 boost the peak error is 0.503 of a period (0.581 without) and lock holds; on transistors the step holds lock with boost off and with the former ×2 boost; the ×1.2 boost was not run on transistors |
| T4 parking on a change of N breaks the preset and hold modes | the `n_change` cases in preset and hold modes | logic | met: preset and hold modes restart on the written preset band and relock in 0.44 to 0.60 µs (with S6) |
| T5 the named cuts do not reach 240 CPU-minutes | each cut with its saving measured on one deck (design notes, *Sign-off run's cost*); the whole run's CPU time | benches | in part: the cuts made and their savings are listed; the run is still over 240 CPU-minutes (pending: `ci_time`) |
