# korclk: the plan review's findings and the runs that show each gone

The plan review (held once, by reading, on the first plan) found DR-1 to DR-9; the plan carries each
fix. This table names, for each finding, the test or run that shows it gone, its figure and its state.
A figure names the run that made it. The second review's cases are in doc/design_review.rst.

| # | finding | test or run | figure | state |
|---|---|---|---|---|
| DR-1 | bandwidth budgeted as crossover | `model/loop_params.py` (the loop's equations at the plan's numbers); the `vco` bench prints kvp_mhz_per_v and the `loop` bench icp_ua, r_kohm and icp_r_v at each corner; the rows `model.bandwidth_mhz` and `peaking_db` wait for the model | equations at tt, divide by 32: crossover 2.24 MHz, -3 dB at 3.05 MHz, peaking 0.58 dB. Kvp 109.0 / 117.8 / 112.8 MHz/V at tt / ss_hot / ff_cold (`make test`, vco bench: ss_hot is 18 % high, outside +-15 %). Icp*R 4.53 / 4.29 / 4.78 V (the loop bench's DC run of bias, cp and lf_prop at divide by 32, `make test`: within +-10 %) | run in part; Kvp at ss_hot on the pending list; rows wait for the model |
| DR-2 | fine range too short for 30 % overlap | `vco` bench at every corner: overlap_min_pct, fine_lsb_mhz, fine_range_mhz, fine_over_step_min | overlap 82.2 / 54.3 / 120.2 %; fine LSB 0.237 / 0.244 / 0.259 MHz (tt / ss_hot / ff_cold, `make test`) | run: met |
| DR-3 | DSM jitter term too small | `model.jitter_rms_ps` with terms by source: waits for the noise budget (next issue) | - | waits for model/budget.py |
| DR-4 | band search cannot always pick a band whose fine range holds the target | model with the real logic, VCO table shifted across two band steps: waits for band_search and the model | - | waits for the logic and model |
| DR-5 | lock-time budget leaves out the band check | `model.lock_time_us`: waits for the model | - | waits for the model |
| DR-6 | a lost reference stops the clock that must report it | model runs and the port-gating planted bug: wait for watchdog, seq and the model. The analog top already takes `en` (bias and VCO enable) apart from the sequencer | - | waits for the logic and model |
| DR-7 | the monitor flags every fresh lock | model run through start-up and rate writes: waits for the monitor and the model | - | waits for the logic and model |
| DR-8 | 5 ps settling window smaller than allowed offsets | `loop` bench: 160 reference cycles, settled value = mean of the last 50, preset code with its fraction, DSM running, at every corner and both ratios | settle_cycles 10 / 18 (tt), 18 / 21 (ss_hot), 13 / 14 (ff_cold) for divide by 32 / 33, every run locked (`make test` on a clean clone). The settled values (-9.2 to -59.8 ps) show the preset about 10 LSB off its lock point (docs/failures.md); the settling row is met because it is judged against the settled value, as DR-8 set | run: met; preset accuracy is the next step |
| DR-9 | one retiming flop samples a five-stage ripple | `div` bench in 10 MHz steps over 2.8-3.6 GHz at every corner, both ratios: retime_margin_ps, f_low_ghz, f_high_ghz, with cascade retiming (R1 samples qb4 on qb1, R2 samples R1 on the prescaler's qb) | margin 236.9 / 149.4 / 205.9 ps; every period counts right from 2.70 to 3.70 GHz (the bench's whole span) at all three corners (`signoff run`, div bench) | run: met |
