Design review
=============

The plan and the design were reviewed before any circuit existed (DR-1 to DR-9), as a list of four
failing cases against the revised plan (cases 1 to 4), on the first closed loop and on the plan
revised after it (R-1 to R-13), on the corners work (R-14 to R-25), on the repair plan's parts (R-26
to R-30), on the warm-up (R-31, R-32) and on the model's pump gain (R-33). Each finding below is
given with its failing case, its severity, the fix or the reason for none, and the test or run that
covers it with its figure and state. A figure names the run that made it. Many figures are
historical, from the run recorded when the finding was closed, and the present figures are in the
README's results. States are met
(the test runs in CI and passes), open (it runs and misses, and is listed in ``signoff/pending``)
and not built (listed in ``signoff/pending``). ``signoff sim ... BENCH`` stands for ``signoff sim
signoff/korclk.toml BENCH --corner C`` at the corners named.

Severity is high when the product misses a binding row or the loop fails to lock, medium when a
figure is wrong or untested, and low when a budget or a test is weaker than it should be.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 26 6 23 40

   * - #
     - failing case
     - severity
     - fix
     - test or run, figure and state
   * - DR-1
     - The bandwidth was budgeted as crossover while the row judges the closed-loop -3 dB point.
       With the C2 pole at 4 fc the -3 dB point is 1.3 to 1.7 fc, and Icp R +10 %, Kvp +25 % at
       ff_cold gave 5.6 to 6 MHz against 4.5.
     - high
     - The -3 dB point is budgeted: fc near 2.25 MHz, Kvp within 15 %, Icp R within 10 % by a V/R
       pump current, Icp x 0.94 at divide by 33.
     - ``model.bandwidth_mhz`` and ``model.peaking_db`` at every corner and both ratios in ``.ci/run`` on a clean clone of febcbc4: 2.71 to 3.01 MHz and 0.30 to 0.39 dB. Each model run also runs the budget's extremes (Kvp and Icp R at +15/+10 % and -15/-10 % of that corner's values), which gave 3.41 to 4.00 MHz high and 2.06 to 2.22 MHz low in the same run. The proportional path's resistance includes vmid's source resistance (2.16 to 2.90 kOhm), which carries the pump's current too; R is 7.5 kOhm so that the sum is the budgeted 10 kOhm. Met.
   * - DR-2
     - The fine range was too short for a 30 % band overlap at the corners.
     - high
     - 255 thermometer units and one dither unit, LSB 0.25 MHz within 15 %, fine range at least 1.3
       band steps.
     - ``vco`` bench at every corner: overlap 98.1 / 71.1 / 138.2 %, fine LSB 0.242 / 0.236 / 0.258 MHz, fine range at least 1.69 band steps (tt / ss_hot / ff_cold, ``.ci/run`` on a clean clone of 355ff46). Met.
   * - DR-3
     - The DSM jitter term was too small: a first-order DSM at 50 MHz leaves LSB T / sqrt(12).
     - medium
     - LSB 0.25 MHz, budget recomputed to 0.84 ps rss.
     - ``model.jitter_rms_ps`` with its terms by source: DSM term 0.38 to 0.42 ps, total 0.61 to 0.93 ps (estimates, model bench at every corner and ratio in ``.ci/run`` on a clean clone of 355ff46). Each model run also runs the model with the DSM as the only noise source (``model.dr3_dsm_jitter_ps``), which gives 0.37 to 0.49 ps, within about 15 % of the budget term. Met.
   * - DR-4
     - The band search could end on a band whose fine range does not hold the target.
     - high
     - The full-rate divider is counted, the nearer bracketing band is taken and accepted only with
       a margin, and the integral path hops a band near a rail.
     - Model with the real logic, the VCO table shifted -35 to +35 MHz in 1 MHz steps at both ratios (``make model-sweep``): no CAL_FAIL, code at least 53 LSB from the rails. CI runs 8 points 10 MHz apart in every model run. Met.
   * - DR-5
     - The lock-time budget left out the band check.
     - low
     - Three 256-cycle and two 1024-cycle windows, acquisition gear.
     - ``model.lock_time_us``: 38.2 us at tt, divide by 32 (band search 30.1, acquisition 3.0, gear shift and lock detection 5.1 us; ``signoff sim ... model --corner tt --at ndiv=32``), with the tracking gear at 2^-9 and lock declared on two count windows. Met (stretch row).
   * - DR-6
     - A lost reference stops clk_log, which must report it, and at power-up without a reference
       nothing is flagged.
     - high
     - ref_lost comes from a watchdog on the divider clock that resets to 1; lock and mon_flag are
       gated at the ports; bias and VCO enables follow rst_n.
     - Model and logic bench: with no reference at power-up both flags are high at reset release; in a 1 ms outage lock goes low and mon_flag high 0.18 us after the reference stops, and the loop relocks 38.2 us after it returns (``signoff sim ... model --corner tt --at ndiv=32``). Met. The planted bug that removes the port gating (``tests/faults/port_gating_removed.patch``) is the fault entry port_gating_removed, run by ``signoff run signoff/korclk.toml --release`` because it reruns the model bench at every corner and ratio. The model bench counts a mon_flag that never comes as the time watched, a lower bound in windows, so that the row fails rather than the run. On a patched copy the same command gives 12.9177 windows (no mon_flag in the 1058 us watched from the outage's start, none in the 246 us after reset release without a reference) against the tree's 0.6249, and the row misses its limit (tree of 853b9c8 with the model bench's change, both copies). Lock still falls 0.18 us into the outage on the copy, through the asynchronous clear of the sequencer by ref_lost, so only mon_flag shows the fault.
   * - DR-7
     - The monitor flags every fresh lock for about 90 us.
     - medium
     - Sub-counts restart at lock's rising edge and partial sums of five or more are judged.
     - Model: no cycle with mon_flag high while lock is high through start-up and the 32, 33, 32 rate writes. A 0.5 % offset one cycle after lock is flagged at 0.625 windows, because lock is declared only on a count of two windows or more within 1, so a slipping loop is not declared again and the monitor is not restarted (``model.monitor_flag_windows``, ``monitor_false_flags`` at every corner and ratio, ``.ci/run`` on a clean clone of 355ff46). Met.
   * - DR-8
     - The 5 ps settling window was smaller than the offsets the plan allows.
     - medium
     - Settling is judged against the settled value, the preset is this corner's locked code, and
       the pump skew budget is 1 ps.
     - Settling judged against the settled value; pump zero-charge skew +0.038 / -0.122 / +0.889 ps (``pump`` bench, row pump_skew) and the detector within 1.16 ps of it (row detector_balance), both at tt / ss_hot / ff_cold in ``.ci/run`` on a clean clone of 355ff46. Met. The settling row was open in the clean-clone run of febcbc4 (15 / 76, 52 / 51 and 132 / 17 cycles at tt, ss_hot and ff_cold, divide by 32 / 33, the error drifting by 5 to 10 ps after the fast part); R-16 found the cause in the settling run's time step. Settling is now met: 16 / 16, 16 / 16 and 12 / 13 cycles (``.ci/run`` on a clean clone of 4cc9411).
   * - DR-9
     - One retiming flop samples a five-stage ripple, which crosses a whole VCO period somewhere in
       2.8 to 3.6 GHz.
     - high
     - Cascade retiming with at least 50 ps margin at every step.
     - ``div`` bench, a chirp over 2.75 to 3.65 GHz with every period checked: counts right from 2.757 GHz or lower to 3.638 GHz or higher at every corner (both figures are the chirp's ends, so bounds), smallest retiming margin 149.6 ps at ss_hot (``.ci/run`` on a clean clone of 355ff46). Met.

Cases against the revised plan
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 26 6 23 40

   * - #
     - failing case
     - severity
     - fix
     - test or run, figure and state
   * - 1
     - Lock stays high while the loop slips: with the reference stepped from 100 to 80 MHz the
       detector sees a beat, its decisions average to zero and the sequencer never reaches
       CAL_FAIL.
     - high
     - Lock also needs the divider count of a short reference window within tolerance; a miss drops
       lock and restarts the band search.
     - Logic bench: lock falls 3.35 us after the reference steps from 100 to 80 MHz, then CAL_FAIL. The planted fault lock_without_count (lock judged on detector balance alone) gives 4 failures. Met.
   * - 2
     - The transistor loop passes with the integral sign inverted, because the tracking gear moves
       the code under one LSB in 150 cycles.
     - high
     - Project row integral_sign: two transistor loop runs in the acquisition gear, preset 8 LSB
       above and below the locked code, must close at least 75 % of the gap between them.
     - Row integral_sign: two transistor-loop runs in the acquisition gear, preset 4 LSB above and below the code the warm-up acquires, 30 cycles: 131.25 % of the gap closed, the codes moving from 92.96 and 84.96 to 87.71 and 90.21 (``signoff sim ... sign --corner tt --at ndiv=32``). Met. The planted bug with the detector's inputs swapped (``tests/faults/inverted_detector_sense.patch``) is the fault entry inverted_detector_sense in ``signoff/korclk.toml``, run only by ``signoff run signoff/korclk.toml --release`` because the sign bench costs about 35 CPU-minutes. The same command on a patched copy, run outside signoff's fault check, gave runs that part from 90.46 and 82.46 to 97.21 and 75.71, so -168.75 % of the gap closes and the row misses its 75 % limit. The tree's run took 2105 CPU-s and 1639 s of wall time, the copy's 2518 CPU-s and 1967 s, on a machine shared with other runs.
   * - 3
     - Temperature drift spends the two band hops and ends in CAL_FAIL, because the hop count never
       clears.
     - medium
     - The hop count clears after lock has been held for 1024 logic cycles.
     - Logic bench: the model's VCO table drifted across a band edge, four hops back and forth, no CAL_FAIL; with the hop-count clear removed the run ends in CAL_FAIL. Met.
   * - 4
     - A monitor count read over APB during its update mixes old and new bits.
     - medium
     - Each status word is held in clk_log and copied into pclk only after its synchronised toggle.
     - Logic bench: 908 APB reads of MON_COUNT and FREQ_COUNT during updates, all in tolerance, and no pclk copy from an unsteady word (a free-running copy gave 734). Met.

Review of the first closed loop and of the revised plan
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 26 6 23 40

   * - #
     - failing case
     - severity
     - fix
     - test or run, figure and state
   * - R-1
     - The loop run started near lock, 8 to 12 LSB from its lock point, and was called locked with
       a static error of -38 to -60 ps.
     - high
     - Warm-up past the bias start-up, preset from the divider period in the same deck, and a strict
       locked test.
     - The loop bench prints code_drift_lsb, early_share_pct and settled_error_ps and exits non-zero when unlocked. The preset now comes from a closed-loop warm-up in the same deck. The whole transistor loop at tt, divide by 32, failed the test at first (drift 0.19 LSB, 100 % early, settled error 1.4 ps, with R at 10 kOhm, ``KORCLK_FULL_LOOP=tt signoff sim ... loop --corner tt --at ndiv=32``). ``make lock`` on a clean clone of f37c828 passes it: drift 0.023 LSB, 56 % early, settled error -0.088 ps, settling 13 cycles. Met.
   * - R-2
     - The VCO bench measured a settling oscillator (Kvp 104 to 110 MHz/V by step order).
     - medium
     - Warm-up of 30 ns, vctl down, up, down with the drift removed, real bias block.
     - ``vco`` bench: 80 ns warm-up, real bias block, vctl stepped vmid, down, up, down, vmid with the drift removed, and a limit of 0.1 MHz on the vmid repeat. The bench tests the fine bank's monotonicity at each corner. vmid repeat 0.017 / 0.002 / 0.043 MHz and single-LSB steps 0.230 to 0.262 MHz (tt / ss_hot / ff_cold, ``signoff sim ... vco``). Met.
   * - R-3
     - Ideal sources stood between blocks: the reference, the fine bank's bits, an unloaded early,
       a sine-driven divider.
     - medium
     - Source impedance and kit buffers on the reference, a driver for each fine unit, early on a
       flip-flop, the divider driven by vco_buf and loaded by the PFD and detector.
     - Loop deck: reference through 50 Ohm and a kit buffer, a two-inverter driver for each fine unit (a merged group keeps one driver of the same multiplicity), early loaded by a kit flip-flop. Divider bench: driven by vco_buf through 115 Ohm, loaded by the PFD and detector. Met. The open-loop frequency decks inside the loop and model benches still hold vctl at vmid with a controlled source, as a measurement condition.
   * - R-4
     - CI outgrows its machine: 154 CPU-minutes before the new benches.
     - medium
     - Longest runs first, split sweeps, the two-run fallback where a corner's loop takes over 30
       minutes.
     - ``make test`` prints wall and CPU time per bench. The two-run fallback serves every corner in CI. The whole run on a clean clone of febcbc4 took 46 minutes on 8 cores and 239 CPU-minutes (loop 108, model with its fault 36, sign 27, spe 20, div 15). Open (pending ci_cpu_budget).
   * - R-5
     - The planned detector balanced at +32.5 ps.
     - high
     - Symmetric arbiter (built in the first loop).
     - ``pump`` bench at every corner prints the detector's bracket: -0.26 to 0 ps, -0.26 to 0 ps, -0.27 to 0 ps (tt / ss_hot / ff_cold, ``signoff sim ... pump``). Met.
   * - R-6
     - The integral RTL hid unknowns, had a half-cycle path with negative slack and paired the reset
       value with a real decision.
     - medium
     - Unknowns propagate, decisions registered in clk_log, updates armed after the first clk_log
       edge.
     - integral_tb: updates armed after reset at both clk_log phases, and an unknown decision or hold reaches the code; reset_tb: no unknown output in 30135 samples across resets (``make rtl-test``). Met. The half-cycle path is in the routed logic's timing: setup slack 0.2954 ns, hold slack 0.1124 ns, worst of the slow and fast Liberty corners with 5 % derates (``flow`` bench in ``.ci/run`` on a clean clone of 4cc9411). Met.
   * - R-7
     - Corner figures of the pump and detector came from hand-made deck copies.
     - medium
     - Pump and detector benches run by the sign-off at every corner.
     - The hand-run pump and detector decks are gone; the ``pump`` bench runs at all three corners under signoff, and ``spe`` under mismatch. Met.
   * - R-8
     - The designers' copy of the specification lacked part of the customer's text.
     - low
     - The whole text is in the specification; one documentation folder.
     - doc/ holds every document; docs/ and the second review file are gone. Met.
   * - R-9
     - A reset without an APB reset loses the configuration: the loop locks at 3.2 GHz while the
       register reads divide by 33.
     - high
     - After its reset the clk_log side copies the whole configuration from pclk before the
       sequencer leaves idle.
     - Logic bench: rst_n pulsed twice at divide by 33 with presetn high and a CTRL write between, mod and r33 checked against the rate register at every lock. Without the copy request the case fails 3 checks. Met.
   * - R-10
     - The gear change from acquisition to tracking limit-cycles and is missing from the lock-time
       budget.
     - medium
     - Ki halved every 8 to 16 logic cycles, budgeted at 1.5 us.
     - Gear shift one step every 12 logic cycles; the code's offset at the last gear step is 0.000 LSB (divide by 32) and -0.039 LSB (33) in the model. Lock came at 37.3 us at every corner and ratio (model bench, ``.ci/run`` on a clean clone of 355ff46). Met.
   * - R-11
     - lock can pulse high for 10 to 30 ns when the reference returns.
     - medium
     - ref_lost clears lock_q asynchronously and restarts the sequencer.
     - Model and logic bench: after a 1 ms outage lock never rises before the sequencer has passed through the band search, and rises once. Met.
   * - R-12
     - The ten-cycle fallback run cannot pass the full run's locked test.
     - medium
     - Its own test: every divider period counts right and an imposed offset of either sign gets a
       correction of the right sign.
     - Project row ten_cycle_loop: every divider period counts the ratio, and the reference moved 30 ps early and late for three cycles each gets pump charge and a code step of the right sign. 0 faults at tt, divide by 33, and at ff_cold at both ratios (tt, divide by 33: code steps of the right sign, every count 33). 1 fault at tt, divide by 32, and at ss_hot at both ratios, where the warm-up passes its own test unlocked (+156 and +109 ps at ss_hot; every decision early at tt), so one segment's code step has the wrong sign (``.ci/run`` on a clean clone of febcbc4). R-17 and R-27 then gave the warm-up its own test and row; ten_cycle_loop has 0 faults at every corner and ratio (``.ci/run`` on a clean clone of 4cc9411). Met.
   * - R-13
     - Re-measuring every block in every model run breaks the CPU cap.
     - medium
     - Each model run measures only what the model uses.
     - A model run measures two bands, the locked band's codes and Kvp in one deck, Icp, R, vmid's source resistance, C2, the detector and the divider delay, with 6 ps steps and the trapezoidal frequency correction: 2.8 CPU-minutes at tt, divide by 32 (``signoff sim ... model --corner tt --at ndiv=32``, 167 CPU-seconds on a loaded machine). Met.

Review of the corners work
--------------------------

This review read the logic, the model and the corners as they stood, with a clean-clone
``signoff run`` (SIGNOFF OPEN, 38 minutes, 206 CPU-minutes), and reran one pump bench with the
loop's reference load. A second reviewer then worked R-22 to R-25 through the plan revised for R-14
to R-21. Figures below are from ``.ci/run`` on a clean clone unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 26 6 23 40

   * - #
     - failing case
     - severity
     - fix
     - test or run, figure and state
   * - R-14
     - The PFD and the detector disagree in the loop by about 50 ps: the reference reached both
       from a kit buf_1 with a 10 fF route (269 ps edge), the divider from the retiming inverter
       (45 ps), and the kit flip-flops' clock-to-Q grows with input slew.
     - high
     - ref and div reach the PFD and the detector through two equal ``det_driver`` cells with
       equal routes (10 fF each); the detector's unused divb port is removed.
     - ``loop.detector_gap_ps`` from the settling run at every corner and ratio, project row
       detector_gap (at most 5 ps). The equal drivers took the pump's share in lock from -2.6 uA to
       -0.7 uA; the rest was the pump's own offset when its output moves (-13 ps of Icp on the
       loop filter, -0.05 ps held, from the pump bench's deck run in ngspice at tt outside signoff).
       A 15 um dummy switch on out for each side, driven by its own inverter, and the down driver
       at 0.912 took it away: pump bench on the filter -0.16 / -1.08 / +0.55 ps (tt / ss_hot /
       ff_cold, ``signoff sim ... pump``, new row pump_filter_skew), and in the loop 0.007 / 0.587
       ps at tt, 0.791 at ss_hot, divide by 32, and 0.347 at ff_cold, divide by 33 (clean-clone
       run of 259f282). On 6633bee every run has a figure: 0.039 / 0.561 ps at tt, 0.823 / 1.223
       at ss_hot, 0.920 / 0.311 at ff_cold, divide by 32 / 33 (``signoff sim ... loop`` at each
       corner and ratio), the same in the clean-clone runs of 5de1fdf and df3081c. The two drivers'
       10-90 % rise times on transistors, over the ten-cycle run, lie 0.94 to 1.13 % apart at every
       corner and ratio in the clean-clone run of df3081c (76 ps at tt, 97 ps at ss_hot and 64 ps
       at ff_cold, project row detector_edges, at most 20 %). Met.
   * - R-15
     - The pump, spe and spur benches drove the detectors from equal buf_1 cells into light
       loads, a drive the loop does not have.
     - medium
     - Each bench drives ref and div through a kit buf_1 and a ``det_driver``, as the loop does.
     - ``pump``, ``spe`` and ``spur`` decks hold the same ``det_driver`` cells and routes as
       ``korclk_analog``; pump_skew +0.039 / -0.133 / +0.960 ps and detector_balance 0.30 / 0.14 / 1.23 ps (tt / ss_hot / ff_cold, ``signoff sim ... pump`` before R-14's dummy switches). Met.
   * - R-16
     - The settling run was integrated at a 50 ps largest step, so its phase error was an
       interpolation and its 5 to 10 ps drift was one sample moving.
     - high
     - Time points every 5 ps within the start error plus 50 ps of each expected detector-input
       edge, and every 10 ps over the pump's pulses to 1.5 ns after it. The edges alone were not
       enough: with 50 ps steps over the pulses each cycle's pump charge was off by up to 30 ps of
       Icp at random, and the phase error still wandered by +-10 ps (tt, divide by 33, also with
       the modulator held). With the pulses on the ruler the per-cycle pump charge scatters by
       0.34 ps and the wander is gone.
     - Settling against a 2 ps largest step: at 2 ps the fitted deck stops with "timestep too small" where pfd_en rises, so the check ran at 3 ps; tt, divide by 33: 15 cycles against 16, settled error 0.220 against 0.205 ps, per-cycle errors up to 3.4 ps apart as the two runs' hunting drifts apart (doc/failures.md). Settling in the clean-clone run of 259f282: 16 / 17 cycles at tt, 16 at ss_hot, divide by 32, 13 at ff_cold, divide by 33; no figure at ss_hot, divide by 33 (fitted warm-up 77 % early) and at ff_cold, divide by 32 ("timestep too small" on the behavioural divider at 2.65 us); model_agreement 0.0 / 0.0 % at tt, 18.8 % at ss_hot, 32, and 23.1 % at ff_cold, 33. Then 200 Ohm between each behavioural divider source and its inverter, the fitted warm-up judged over its last 20 cycles, and the model started at its own lock code (doc/failures.md). On 6633bee (``signoff sim ... loop`` at each corner and ratio, divide by 32 / 33): settling 16 / 16 cycles at tt, 15 / 16 at ss_hot, 11 / 12 at ff_cold, met at every run; model_agreement 0.0 / 0.0, 6.7 / 0.0 and 27.3 / 16.7 %. Settling met; model_agreement open at ff_cold, divide by 32, with two attempts. A 20 ps ruler over the pump's pulses, tried for CPU (R-24), gave settling within one cycle and settled error within 0.22 ps of the 10 ps runs, and model_agreement 16.7 % at ff_cold, divide by 32 (the ruler's spread of one cycle), but left ``make lock`` unlocked; it was taken back (doc/failures.md). With the transistor warm-up's gear-down the ruler came back (3b95cb6) and ``make lock`` on a clean clone locked with it (doc/failures.md). Settling 16 / 16, 16 / 16 and 12 / 13 cycles, model_agreement 6.2 / 0.0, 0.0 / 6.2 and 16.7 / 7.7 % at tt, ss_hot and ff_cold, divide by 32 / 33 (``.ci/run`` on a clean clone of 4cc9411): settling and model_agreement met. The comparison with the finer step is open: the per-cycle errors are 3.4 ps apart, not within 1 ps (pending settling_step_check).
   * - R-17
     - The transistor warm-up was accepted off balance (+156 ps at ss_hot, every decision early at
       tt), so the ten-cycle run's segments started beyond the detector's reach.
     - high
     - A warm-up is accepted only with 25 to 75 % early decisions and a mean phase error within
       15 ps over its last gear; the settling and ten-cycle runs continue the accepted warm-up's
       deck. The integral path creeps until the bias and the pump's replica loop have settled and
       then acquires from 2^-3, and the transistor warm-up starts from the open-loop count moved
       by the fitted warm-up's lock offset.
     - ten_cycle_loop in the clean-clone run of 259f282: 0 faults at tt and ss_hot, divide by 32; 1 at tt and ff_cold, divide by 33, each the warm-up counted off balance (every count and every segment's sign right); no run at the two whose settling run stops. On 6633bee every run has a figure: 0 at divide by 32 at each corner, 1 at divide by 33 at each corner, again the warm-up off balance. Three warm-up schedules are recorded in doc/failures.md. The warm-up's balance is now its own row (R-27): ten_cycle_loop 0 at every corner and ratio, met; warm_up_balance 1 at divide by 33 at each corner, open (pending korclk:spec:warm_up_balance).
   * - R-18
     - Bandwidth and peaking were measured on a weakened loop: 2 ps tones and 1.4 ps of noise gave
       the detector 4.0 to 4.6 ps rms, a third of the locked loop's gain.
     - high
     - The transfer is measured at the budget's detector noise (0.78 to 1.02 ps), each tone leaving
       0.15 ps at the detector, 160 us records in 8 parts and a weighted fit; DR-1's four extremes
       run the same way; tracking Ki 2^-9.
     - ``model.peaking_db``, ``model.bandwidth_mhz`` and the project row peaking_extreme (at most
       1.5 dB) at every corner and ratio: 2.44 to 3.13 MHz and 0.39 to 0.69 dB; peaking_extreme 0.72 to 1.10 dB (tt and ss_hot, divide by 33, from ``signoff sim ... model --corner tt,ss_hot --at ndiv=33`` after the transfer was allowed four records; in the clean-clone run those two stopped at two). Met.
   * - R-19
     - A loop slipping about one cycle per window stayed locked: the old logic held lock after a
       +-3 % VCO step at both ratios.
     - high
     - lock_detect judges the divider count accumulated since the gear shift against its
       accumulated target, declares lock only over two windows or more within +-1 and holds it
       within +-2.
     - Logic bench, VCO steps of +-0.5 % and +-3 % at both ratios: lock falls 4.0 to 10.2 us after
       the step, the band search runs and the loop relocks; lock and mon_flag are never high
       together; failures 0. Model: a 0.5 % offset flagged in 0.625 windows. Met.
   * - R-20
     - An 18.7 MHz reference counted 5117 in a 1024-cycle window, read as 1021 with 12 bits, so
       CAL_FAIL never came.
     - high
     - 14-bit divider counts in freq_count, band_search and lock_detect.
     - Logic bench slow-reference sweep: CAL_FAIL after 160.9 us at 18.70 MHz and from the band
       search at 18.13 to 25.35 MHz; slow_ref_errors 0. Met.
   * - R-21
     - The VCO and divider were never run at the specification's crossings.
     - high
     - Both cross-coupled pairs low-Vt (the regular-Vt stack took 1.69 of 1.71 V at ss, -40 C
       and the core did not start), the tail at 50 x ib, the buffer's first stage three times
       wider, the varactor at 13 fingers and the band unit and fixed capacitor resized; two
       short crossing corners run in CI.
     - ``doc/crossings.md``: the VCO and divider benches at ss, 1.71 V, -40 C and ff, 1.71 V, 125 C
       with both passive extremes (``signoff sim`` on a copy of the configuration with those
       corners). The core starts at every crossing, the divider counts 32 and 33 over the whole
       chirp (smallest retiming margin 125.2 ps). Project rows crossing_* on the ``crossing``
       bench at ss_hot moved to -40 C and ff_cold moved to 125 C and 1.71 V: start-up 17.42 / 10.85 ns, swing 0.938 / 1.203 V, duty error 1.08 / 0.70 %, no miscount, tuning range 2.8634 to 3.4311 / 3.0646 to 3.5817 GHz (slow and cold / fast and hot; the range rows crossing_cover_* added with signoff/crossings.toml, R-29).
       Rerun on 1962bbf and 901f68f (``doc/crossings.md``). Still missed at the crossings and
       listed in ``signoff/pending``: coverage high 3.3231 and 3.3137 GHz and a 37.3 to 37.5 MHz
       band step at ff, 125 C with capacitors high, Kvp 64 to 69 MHz/V and the fine LSB at ss,
       -40 C, and the pump's zero-charge skew at ss, -40 C (+5.75 to +51.4 ps) and at two other
       crossings. The bias now starts in 0.16 to 0.20 us at ss, -40 C (``make bias-start``), and
       the fine bank is monotonic at every crossing. Open.
   * - R-22
     - The detector gap read from the pump's mean current also counts rectified ripple.
     - medium
     - The gap is each pump pulse's charge above the current between pulses, over windows of
       whole VCO periods, divided by Icp; the mean current is printed beside it.
     - ``loop.detector_gap_ps`` and ``loop.pump_mean_ua``, with unit tests for a known pulse, both
       signs and a ripple between pulses (tests/test_loop_measure.py). Met.
   * - R-23
     - The settling run's time points sat around the reference source edge, 200 to 410 ps before
       the detector inputs switch.
     - high
     - The ruler is centred on the source edge plus the reference delay that the pre-run of the
       same deck measures (149 to 230 ps to the detector inputs).
     - As R-16. At ss_hot, divide by 32, the 3 ps rerun now runs through: settling 17 cycles against 15, settled error 0.022 against 0.084 ps, per-cycle errors up to 3.0 ps apart (0.79 ps rms), doc/failures.md. Open: the settled values agree within 0.07 ps, the per-cycle trajectories do not stay within 1 ps at either check (pending settling_step_check).
   * - R-24
     - The CPU cap did not close: 206 CPU-minutes, and forced time points cost about four steps
       each.
     - medium
     - The settling run continues the warm-up's deck instead of rerunning 1000 ns, the fitted warm-up is 1000 ns, the model's DR-4 subset has 4 points; the ruler over the pump's pulses and the longer, balanced transistor warm-up (560 ns) cost more than that saved.
     - ``make test`` prints CPU per bench against the plan's budget: 268 CPU-minutes and 83 minutes on 8 cores in the clean-clone run, loop 110, model 40, sign 39. A 20 ps ruler over the pump's pulses cut the fitted settling run from 12.9 to 14.9 minutes to 9.0 to 9.6 at the six loop runs, with settling within a cycle, but moved ``make lock``'s warm-up start by 0.05 LSB and left it unlocked, so it was taken back (doc/failures.md). Clean-clone run of df3081c with nothing else running: 43 minutes, 272 CPU-minutes. Open (pending ci_cpu_budget).
   * - R-25
     - A slow reference near the watchdog's limit (12.6 MHz) set and cleared ref_lost without end,
       and below it ref_lost stayed set with cal_fail low.
     - high
     - The watchdog marks a reference slow after four gaps of 12 or more divider cycles, which
       suppresses the 16-cycle trip and sends the sequencer to CAL_FAIL; a missing reference still
       trips at 16 cycles.
     - Logic bench: 32 references from f_div/20 to f_div/4 all end in CAL_FAIL with ref_lost low
       and steady; a stopped slow reference and a missing one give ref_lost; slow_ref_errors 0.
       Met.

Review of the repair plan's parts
---------------------------------

One reviewer worked the repairs for R-14 to R-25 through the tree as it stood, part by part,
looking for a part that would fail CI on its own or describe another loop than the design's.

.. list-table::
   :header-rows: 1
   :widths: 5 26 6 23 40

   * - #
     - failing case
     - severity
     - fix
     - test or run, figure and state
   * - R-26
     - A met row could be lost when the benches take the loop's drive: pump_skew read 0.889 ps
       against +-1 at ff_cold and detector_balance 1.162 ps against 2.
     - medium
     - The pump is mended in the same change as the drive: dummy switches on out and the down
       driver at 0.912 of the up driver (R-14).
     - ``pump`` bench on the loop's ``det_driver`` cells: pump_skew -0.521 / -0.650 / +0.533 ps,
       detector_balance 0.521 / 0.650 / 0.800 ps, pump_filter_skew -0.158 / -1.081 / +0.549 ps
       (tt / ss_hot / ff_cold, ``.ci/run`` on a clean clone of 2ce2061, 2026-12-23). Met.
   * - R-27
     - A warm-up that fails its balance test would stop the loop and sign benches, so that
       integral_sign and the ten-cycle run's power lose their figures.
     - medium
     - A warm-up off balance is counted in ``loop.warm_up_unbalanced`` (row warm_up_balance) and
       every run after it still goes on; only a warm-up that does not lock at all stops the run.
     - Row warm_up_balance at every corner and ratio: 0 at divide by 32, 1 at divide by 33 at each
       corner (the ten-cycle run's warm-up), while power (14.38 mW at tt, divide by 33) and
       integral_sign (131.25 %) keep their figures (``.ci/run`` on a clean clone of 2ce2061). Open (pending korclk:spec:warm_up_balance).
   * - R-28
     - Planted patches stop applying when the code they edit changes.
     - medium
     - tests/faults/pfd_equal_drivers.patch was rewritten against the new PFD drivers in the
       change that moved them; lock_without_count.patch still applies to the new lock_detect,
       whose loss rule it edits, and still fails the logic bench.
     - The faults run in every ``signoff run``: 3 of 3 faults caught in ``.ci/run`` on a clean
       clone of 2ce2061. Met.
   * - R-29
     - A row's ``at`` cannot reach the two crossings with passives against the transistors.
     - medium
     - A second small configuration, signoff/crossings.toml, with those two corners and the
       crossing bench alone.
     - signoff/crossings.toml holds ss_cold_rclow and ff_hot_rchigh with the crossing bench and
       six rows (start-up, swing, duty, miscounts and the two ends of the tuning range); ``make
       test`` runs it after the main configuration. ``signoff sim signoff/crossings.toml crossing
       --corner ss_cold_rclow,ff_hot_rchigh``: start-up 10.34 / 22.36 ns, swing 1.333 / 0.827 V,
       duty error 1.39 / 0.71 %, no miscount, band 0 low end 3.1558 / 2.7937 GHz, band 15 high end
       3.6911 / 3.3226 GHz. Every row met but the high end at ff_hot_rchigh (3.33 GHz; pending
       crossings:spec:crossing_cover_high). The slow, cold corner first ran past the bench's 5
       minutes in ngspice's transient operating point; the bench now takes the bias's nodeset
       from an operating point of the bias alone (doc/failures.md). The same figures in the
       clean-clone run of be62d45 (SIGNOFF OPEN for crossings, 5 of 6 rows). Open.
   * - R-30
     - The tracking Ki was written in four places.
     - low
     - ki_trk's reset value in rtl/regs.sv is the one source; model/loop_params.py reads it for
       the loop runs, the budget and the model's testbench.
     - The loop and model benches print ``ki_track_shift`` (9) from that source. Met.

Review of the warm-up
---------------------

``make lock`` was rerun from scratch copies of the tree as committed, with equal buffers on both
detector inputs, and with gentler warm-up gears.

.. list-table::
   :header-rows: 1
   :widths: 5 26 6 23 40

   * - #
     - failing case
     - severity
     - fix
     - test or run, figure and state
   * - R-31
     - The pump's offset at lock was mostly an integral code that had not converged: the warm-up's
       Ki 2^0 gear drove the code 12 LSB up on the start-up's late decisions and the 2^-3 gear was
       still walking it back when the warm-up was accepted.
     - high
     - The integral path creeps at 2^-9 while the bias and the pump's replica loop settle, then
       acquires from 2^-3 and halves Ki in steps; the transistor warm-up starts from the open-loop
       count moved by the fitted warm-up's lock offset and is accepted only at balance (R-17).
     - The fitted warm-ups that start the settling runs are balanced at every corner and ratio
       (phase error within 0.3 ps, hunting at most 0.09 LSB, within 0.25 LSB of the open-loop
       count); the ten-cycle run's transistor warm-up is balanced at divide by 32 and ends off
       balance at divide by 33 at each corner, 1.5 to 2.6 LSB from its start and still walking
       (row warm_up_balance, ``.ci/run`` on a clean clone of 2ce2061, the tree recovered as 06377da,
       2026-12-23).
       ``make lock`` on a clean clone of f37c828: the whole transistor loop at tt, divide by 32,
       locked by the strict test (13 cycles, drift 0.023 LSB, 56 % early, -0.088 ps, detector gap
       1.881 ps, its warm-up balanced) and ended with status 0 after 83 minutes on a shared
       machine. Open (pending korclk:spec:warm_up_balance).
   * - R-32
     - A checkout under a folder with capitals could not run the loop: ngspice lowercases
       d_cosim's sim_args, and the compiled image was named by its absolute path.
     - high
     - The image is named relative to the folder that ngspice runs in, a name with capitals is
       refused, and "unable to open input file" fails a run.
     - tests/test_cosim.py runs a short co-simulation from a folder named CloneB and checks the
       accumulator trace (before the fix: no trace). Met.
   * - R-33
     - At ff_cold, divide by 32, the model settled in 14 cycles, the transistor loop in 11: its Icp was the DC current.
     - medium
     - Icp is the pump's charge slope as the loop settles.
     - Rows model_agreement and model_agreement_converged. Met.
