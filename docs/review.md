# korclk: the plan review's findings and the runs that show each gone

The plan review (held once, by reading, on the first plan) found DR-1 to DR-9; the plan carries each
fix. This table names, for each finding, the test or run that shows it gone, its figure and its state.
A figure names the run that made it. The second review's cases are in doc/design_review.rst.

| # | finding | test or run | figure | state |
|---|---|---|---|---|
| DR-1 | bandwidth budgeted as crossover | `model/loop_params.py` (the loop's equations, plan numbers); `vco` bench prints kvp_mhz_per_v and `loop` bench prints the pump's Icp*R at each corner; `model.bandwidth_mhz`/`peaking_db` rows wait for the model (next issue) | see Results in README | partly run: equations and per-corner Kvp, Icp*R; rows pending |
| DR-2 | fine range too short for 30 % overlap | `vco` bench: overlap_min_pct, fine_lsb_mhz, fine_range_mhz at every corner | see README | run |
| DR-3 | DSM jitter term too small | `model.jitter_rms_ps` with terms by source: waits for the noise budget (next issue) | - | waits for model/budget.py |
| DR-4 | band search cannot always pick a band whose fine range holds the target | model with the real logic, VCO table shifted across two band steps: waits for band_search and the model | - | waits for the logic and model |
| DR-5 | lock-time budget leaves out the band check | `model.lock_time_us`: waits for the model | - | waits for the model |
| DR-6 | a lost reference stops the clock that must report it | model runs and the port-gating planted bug: wait for watchdog, seq and the model. The analog top already takes `en` (bias and VCO enable) apart from the sequencer | - | waits for the logic and model |
| DR-7 | the monitor flags every fresh lock | model run through start-up and rate writes: waits for the monitor and the model | - | waits for the logic and model |
| DR-8 | 5 ps settling window smaller than allowed offsets | `loop` bench: settles to the mean of the last 50 of 160 cycles, preset code with its fraction, DSM running; settle_cycles at every corner and both ratios | see README | run |
| DR-9 | one retiming flop samples a five-stage ripple | `div` bench in 10 MHz steps over 2.8-3.6 GHz at every corner, printing retime_margin_ps, f_low_ghz, f_high_ghz | see README | run |
