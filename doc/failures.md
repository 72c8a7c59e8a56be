# Design failures

Each entry gives the change or symptom, its cause, the fix and the run that showed it. Runs named
`signoff sim ... BENCH --corner C` are `signoff sim signoff/korclk.toml BENCH --corner C`.

## Loop runs (model/run.py)
- The first open-loop run of the whole transistor netlist took 100 s for 20 ns (about 70 minutes for a
  loop run). Cause: SPARSE 1.3 as solver, and the fine bank's 256 units were 60 % of the load time.
  Fix: KLU in the transistor decks (60 s for the same run), and the units whose bits hold still for a
  whole run merged, per side and state, into one device with m = count (exact; the run fails if the
  code leaves the window kept as drawn).
- At ff_cold the loop's operating point did not converge under signoff's start-up file
  (ngbehavior=hsa), and ngspice's transient operating point then hung for 20 minutes: the start-up
  kick was an .ic of +-0.1 V across the tank, which forces about 110 mA through the coil's 1.8 Ohm DC
  path. Fix: the analog top exposes the tank nodes and the decks start the oscillator with a 2 mA,
  100 ps current pulse across the tank after the operating point (tt frequency unchanged within
  0.1 MHz). Manual runs now use signoff's start-up file too, since without it the failure did not show.
- The first transistor loop runs at tt settled in 52 (divide by 32) and 47 (divide by 33) cycles,
  against 13-14 in the behavioural loop; the fit of frequency on vctl over the run gave 22 MHz/V,
  where vctl held by a source gives 106 MHz/V. Causes: (1) the VCO tail's bias filter (50 kOhm with
  1.9 pF) settled for about 0.6 us after the oscillation started (the supply current fell from 6.34
  to 6.05 mA), drifting the free-running frequency by about 2 MHz through the run, which the loop
  followed; (2) the open-loop runs that find the preset code counted while vctl was still settling
  from its operating point (0.94 V), so the preset was about 8 LSB low. Fixes: a 5 kOhm tail filter
  (a 17 MHz pole, tau 9.5 ns: bias noise above the loop bandwidth is still filtered), and vctl held at
  vmid in the open-loop runs.
- Second attempt at tt (tail filter 5 kOhm, open-loop runs with vctl held at vmid; `.ci/run` on a
  clean clone of e4ab8c1): the loop still starts away from its lock point; the code walks down every cycle.
  Cause: the simulated VCO frequency depends on the deck's integration details: the same netlist at
  the same code gives 3.19973 GHz at a 6 ps step and 3.20267 GHz at 3 ps in the open-loop deck, and
  the loop deck (XSPICE bridges and d_cosim present) runs at about 3.2029 GHz in its warm-up. The
  preset taken from separate open-loop decks is therefore about 3 MHz (12 LSB) off in the loop deck.
  Fix: the preset is taken in the loop deck itself (below).
- The sign run in the whole run (`make test` on a clean clone of e4ab8c1) stopped on its own check: the up run's
  code left the window of units kept as drawn (preset +-12 LSB), since the loop locks about 12 LSB
  below the open-loop estimate. The traces give 85.9 % of the gap closed. Fix: the preset from the
  loop deck's own closed-loop warm-up (below); the sign run then read 93.75 % (`signoff sim ... sign
  --corner tt`).
- The sign run's first figure, the share of the 8 LSB offset taken back toward the open-loop estimate
  of the locked code, read 73.4 % (limit 75) although both runs converged: the loop balances 2.2 LSB
  above that estimate (the open-loop runs have no pump, PFD or detector activity). Fix: the figure is
  the share of the gap between the two runs that closes (101.2 % from the same traces); an inverted
  sign parts them.
- A preset taken from the divider period of the same deck with the loop open still missed the lock
  code by about 12 LSB. Cause: in closed loop the pump holds vctl 16 to 25 mV below vmid (its mean
  output is -2.47 uA at divide by 32), while the idle pump leaves it within 0.3 mV. Fix: the warm-up
  closes the loop and acquires the code itself (Ki 2^0, then 2^-3 from 160 ns, averaged over 280 to
  360 ns), and that code is the preset. Run: tt, divide by 33, ten transistor cycles, vctl 8 to 19 mV
  low after release with the open-loop preset.
- The closed warm-up started at a random reference phase: 610 ps of initial error, and the integral
  overshot by 8 LSB. Fix: a 42 ns open pre-run of the same deck gives the divider's phase and
  frequency, and the reference is placed on that phase.
- The full transistor loop at tt, divide by 32, is still not locked by the strict test: drift 0.19 LSB
  over the last 50 cycles (limit 0.1) and 100 % early decisions, settling 11 cycles, settled error
  1.4 ps (`KORCLK_FULL_LOOP=tt signoff sim ... loop --corner tt --at ndiv=32`, 36 minutes). Cause:
  vctl still rises after the warm-up (-37.8 mV at 80 ns, -22.7 mV at 300 ns), because the pump's
  replica loop settles slowly in closed loop. Open: a longer warm-up or a faster replica loop.
- At ss_hot, divide by 32, the ten-cycle run's warm-up had not locked by 280 ns (code 173.1 to 173.9,
  divider period 9.9983 ns; `.ci/run` on a clean clone of 355ff46). First cause: the divider's start-up counted
  one VCO cycle more than in the phase deck, whose fine bank is merged otherwise, so the loop closed
  on -338 ps of phase error (+276 ps at divide by 33) and the fast gear walked 10 LSB the wrong way.
  Fix: a warm-up that fails with its divider more than 100 ps from the phase deck's phase runs again
  on its own start-up phase (the deck is the same up to the closing). Run: `signoff sim ... loop
  --corner ss_hot --at ndiv=32`: the second warm-up passed its test but sat at +77 ps with every
  decision late, and the ten-cycle run had one sign fault (early segment's code step +0.0078 LSB).
- Second cause, in the same run: the warm-up starts 10 to 16 LSB below the lock code at every corner,
  because the phase deck counts with the pump idle, while in closed loop the pump holds vctl 17 to
  25 mV below vmid. At ss_hot the fine gear (1/8 LSB a decision, 0.25 LSB every 20 ns) could not make
  up the rest before 280 ns. Change: the warm-up starts 22 mV times Kvp above the phase deck's count.
  Run: the same command, from code 193.69: the fast gear again followed the start-up phase error
  (-53 ps) 10 LSB down, and the phase overshot to +75 ps (+71 ps mean at the end, one sign fault).
- The second change was taken back: in the whole run on a clean clone of 443884e (`.ci/run`) the sign run at
  tt, divide by 32, then closed only 43.75 % of its gap (93.75 % before).
- Third change, not kept: the integral path idled (Ki 2^-15) for 60 ns after the loop closed, so that
  the proportional path would pull the phase in before the fast gear moved, and the fast gear ran to
  200 ns. At ss_hot, divide by 32, the ten-cycle run then had no fault, but the warm-up ended at
  +49 ps. At tt, divide by 32, the warm-up ended 8 LSB from where the previous version locked, at
  +45 ps, and at ss_hot, divide by 33, it failed (code 153.4 to 154.1, divider period 9.9988 ns).
  A version that held the integral path in reset for those 60 ns
  stopped every transistor warm-up with "timestep too small" about 3 ns after the release.
  The warm-up's own test checks the code and the divider period but not the phase error, so at
  ss_hot, divide by 32, it passes at +71 ps, which the ten-cycle row then catches.
- Fourth attempt, at tt, divide by 32, after R went to 7.5 kOhm (Model bench, below): the warm-up
  ended with every decision early, the code still falling by 1/8 LSB each logic cycle, and the late
  segment's code step had the wrong sign (`signoff sim ... loop --corner tt --at ndiv=32`). Gear
  schedules were tried on that start with `run.prepare` driven from a script (build/lead/warm): Ki
  2^-1, 2^-2, 2^-3 from 120, 200, 260 ns and Ki 2^-1, 2^-3 from 140, 220 ns failed the warm-up's
  test (the code still climbing 0.75 LSB in its last 80 ns); 2^-1, 2^-2, 2^-3 from 100, 180, 240 ns
  passed it at +36 ps, the present schedule at +27 ps. Not kept. Cause: the pump's offset grows from
  0 to about -3 uA over the first 200 ns, which moves the lock code by about 9 LSB while the warm-up
  runs, and a start 0.1 LSB different (the pre-run's count) sends the fast gear the other way.
- The ten-cycle run was a deck of its own with a narrow fine-bank window, whose start-up could again
  count one VCO cycle differently. It now continues the warm-up's own deck for ten cycles in the
  tracking gear, from the code the warm-up reached.
- The settling run that stands in for the transistor loop made every analog block behavioural
  (XSPICE PFD and detector, a B-source pump, an ideal R, C2 and vmid), where the specification
  allows only the oscillator and the dividers; it settled in 10 to 12 cycles. Fix:
  `model/fitted_analog.spice` keeps the phase-domain VCO and divider, fitted to the corner (Kvp
  against vctl itself, the frequency at vmid's idle level, the fine LSB, the divider delay), loads
  vctl with the proportional varactor at the tank's measured common mode, drives div and divb
  through kit inverters, and instantiates the transistor bias, reference buffer, PFD, pump, filter
  and detector as the analog top does. Its transistor pump holds vctl 14 to 19 mV below vmid in
  lock, so the lock code lies about 10 LSB above the preset: Ki 2^0 overshot by up to 6 LSB and Ki
  2^-3 still hunted over 1.5 LSB at ss_hot, so the warm-up halves Ki five times and averages over
  1000 to 1200 ns. At ss_hot the phase error still fell by 15 ps between 250 and 1000 ns while the
  pump settled, so the reference steps at 1000 ns. Settling then takes 15 to 132 cycles (row
  settling, pending): after the fast part the error drifts by 5 to 10 ps over 50 to 100 cycles while
  the integral path walks off its preset. A smaller replica-loop capacitor in the pump (0.8 to
  0.2 pF, the track deck at ss_hot, divide by 32, rerun outside signoff) gave 47 cycles against 53, and vbp
  moved by under 1 mV in either run, so the replica loop is not the cause. Runs: `signoff sim ...
  loop` at tt and ss_hot (both ratios) and ff_cold (both ratios).
- ngspice lowercases the d_cosim library path, so in a folder with capitals the RTL never loaded and
  the run went on without an error. Fix: lowercase run folders, and every run checks that the
  accumulator holds its preset (check_preset).
- The first warm-up loaded code 128 instead of its preset while the integral's ports were changing.
  Fix: the same preset check.
- The behavioural VCO's phase node had no DC path: at the operating point its 1e15 Ohm leak turned the
  frequency offset into a huge voltage and the divider never toggled. Fix: `.ic` holds the phase at 0.
- The behavioural detector (XSPICE flip-flop behind adc_bridge) sees edges only at analogue time
  points: at 20 ps steps a 4.5 ps lag read either way, the code drifted and the settled error was
  4.5 ps. Fix: 5 ps steps in the behavioural loop (the transistor detector has no such quantisation).

- The PFD and the detector disagreed in the loop (R-14): the reference reached both from a kit buf_1
  with a 10 fF route, the divider from the retiming inverter, and the kit flip-flops' clock-to-Q
  grows with input slew. The pump's mean output in lock was -1.5 to -3.4 uA. Fix: both inputs go
  through equal det_driver cells with equal routes, in the loop, the fitted deck and the pump, spe,
  spur, div and detector decks. Run: tt, divide by 33, fitted settling run, mean output -0.52 uA
  and a pulse-charge gap of -11.6 ps (`signoff sim ... loop --corner tt --at ndiv=33`).
- The gap that remains is the pump's own (pending korclk:spec:detector_gap). Cause, from the pump
  bench's deck run in ngspice outside signoff at tt with 60 cycles a case: with out held at vdd/2 the pulse charge at
  zero skew is -0.05 ps of Icp, with out on the loop filter -13.3 ps, and with 100 pF added on vctl
  -0.2 ps; with the filter the charge against skew is a straight line of slope one, offset by
  -13.3 ps from -20 to +20 ps. Switching transients of the pair drivers move out by 30 to 40 mV
  during each pulse, and the charge on the sources' tp and tn nodes follows it. Attempts, same
  decks: (1) half-size dummy switches on out driven by upb and dnb: -9.7 ps on the filter, and the
  held pump moved to -5.6 ps; (2) the dummies with equal up and down drivers: -3.4 ps on the filter
  but +1.64 ps held, outside the pump_skew row, and the planted equal-driver fault would no longer
  move detector_balance; (3) neither was taken into the cells. The pump's timing needs a redesign of
  the switch pairs' drive.
- Third attempt, taken: a 15 um lvt dummy on out for each switch, source and drain both on out,
  each driven by a small inverter of up or dn inside cp, and the PFD's down driver retrimmed from
  0.93 to 0.912 of the up driver because the inverters load up and dn (the held zero had moved by
  -1.7 ps). The inverters trail up and dn by about 57 ps at both edges. upb and dnb lag at turn-on
  but lead at turn-off, because both gates of a pair are high at each change-over, so dummies on
  them left out raised at both edges. 18 and 36 um dummies overshot (-4.3 ps and beyond -20 ps on
  the filter, tt). The pump bench now also runs with out on the loop filter (row pump_filter_skew).
  Runs: `signoff sim ... pump --corner C` at tt, ss_hot and ff_cold: held -0.521 / -0.650 /
  +0.533 ps (before +0.039 / -0.133 / +0.960), on the filter -0.158 / -1.081 / +0.549 ps (before
  +14.37 / +18.39 / +13.95), out's largest swing 28.1 / 21.7 / 35.4 mV (before 40.5 / 33.7 /
  50.2); `signoff sim ... spur --corner tt` -57.9 dBc (before -55.4); `signoff sim ... spe
  --corner tt` worst 56.0 ps, 9 of 30 over (before 60.3 ps, 10 of 30). About 17 uW more at tt.
- The fitted settling run still drifted by 5 to 10 ps with time points every 5 ps around each
  detector-input edge (tt, divide by 33), also with the modulator's dither held at a fixed 0.6 LSB.
  Cause: the pump's pulses lie outside those windows, where the deck's 50 ps steps put each cycle's
  pump charge up to 30 ps of Icp off (scatter 13 ps rms), at random with the step placement. Fix:
  time points every 10 ps over the pulses, up to 1.5 ns after each edge. Run: the same deck, scatter
  0.34 ps and the wander gone.
- The warm-ups that preset the runs were off balance under the new acceptance (25 to 75 % early,
  within 15 ps): Ki 2^0 from the loop's closing overshot the lock code by 10 LSB while the bias and
  the pump's replica loop settled, 2^-2 overshot the fitted code by 1.5 LSB, and the last gears then
  walked for longer than the warm-up (tt, divide by 33: 90 to 100 % early at -2.8 to -6.1 ps). Fix:
  the integral path creeps at 2^-9 until 150 to 200 ns and acquires from 2^-3, the transistor
  warm-up starts from the open-loop count moved by the fitted warm-up's lock offset, and the
  warm-up is judged over its whole last gear. Runs: `signoff sim ... loop --corner tt --at ndiv=33`
  and `--corner ss_hot --at ndiv=32`, fitted warm-ups balanced, settling 17 and 16 cycles.
- The settling run against a finer step (R-16, R-23): at 2 ps the fitted deck stops with "timestep
  too small" at 17.3 ns, where pfd_en rises (also with gear integration and delmin 1e-16), so it was
  rerun at a 3 ps largest step. tt, divide by 33: settling 16 cycles against 15 at 3 ps, settled
  error 0.205 against 0.220 ps, per-cycle errors up to 3.4 ps apart (0.88 ps rms), since the two
  runs' hunting drifts apart. ss_hot, divide by 32: the 3 ps rerun also stopped with "timestep too small" on the behavioural
  divider's complement source, at 1.09 us, nine cycles after the step, so that check had no figure.
  With 200 Ohm between each behavioural divider source and its inverter (below) the 3 ps rerun of
  ss_hot, divide by 32, ran through: settling 17 cycles against 15, settled error 0.022 against
  0.084 ps, detector gap 0.763 against 0.823 ps, per-cycle errors up to 3.0 ps apart (0.79 ps rms),
  the 3 ps run ahead of the other until cycle 11 and behind it from cycle 12 (`signoff sim ... loop --corner ss_hot --at
  ndiv=32` on a copy of 51899f4 with the fitted deck's largest step at 3 ps, against the clean-clone
  run of 5de1fdf).
- At ff_cold, divide by 32, the fitted warm-up ended at 91 % early decisions with the phase within
  0.4 ps. Cause: the lock code still moved by 0.36 LSB between 600 and 900 ns while the pump's mean
  output settled (-0.84 to -0.70 uA), so the fifth gear (2^-5) overshot by 0.5 LSB and the sixth was
  still walking back over its whole window. Tried: the sixth gear judged over 650 to 1300 ns
  (balanced, hunting 0.50 LSB). Fix: a seventh gear (2^-7) from 850 ns, judged over 850 to 1200 ns:
  balanced, hunting 0.16 LSB, preset 99.885 against 99.92 where the settling run's code rests, and
  44 to 60 % early at the other five runs. Runs: `signoff sim ... loop --corner ff_cold --at ndiv=32`
  and the five others. With the balanced pump the fitted preset lies within 0.25 LSB of lock, and
  at ff_cold, divide by 32, the acquisition at 2^-3 from 200 ns then chased the start's phase
  transient (-5.4 ps) 1.7 LSB away: 0 % early at +1.4 ps over the last gear. Tried on that run:
  2^-4 from 200 ns (balanced, preset 97.67), 2^-5 from 200 ns (20 % early), and 2^-4 from 300 ns
  (balanced, preset 97.64, settling 11 cycles), which was taken.
- The clean-clone run of the fitted warm-up that creeps to 300 ns (version 259f282) lost two of
  the six settling figures that the same schedule gave when run corner by corner: at ss_hot, divide
  by 33, the warm-up ended at 77 % early decisions at -0.3 ps (54 % before), and at ff_cold, divide
  by 32, the settling run stopped with "timestep too small" at 2.65 us on the behavioural divider's
  complement source (b.xana.bdivb), as the 3 ps check did at ss_hot. In that run the open-loop decks
  at ff_cold, divide by 32, needed the sparse solver after KLU's operating point failed, so their
  counts, and with them the presets, were not those of the corner-by-corner runs. Fixes: (1) the
  warm-up deck of that run, rerun alone to 2.66 us, stopped at the same time point; with 200 Ohm
  between each behavioural divider source and its kit inverter it ran through, as it did with Gear
  integration, so the fitted deck now has the resistors (0.4 ps into the gate). (2) The fitted
  warm-up's code is averaged, and its balance judged, from 1000 ns: in 2^-7 from 850 ns the code
  of ss_hot, divide by 33, was still walking back the 0.2 LSB that 2^-6 had overshot until 1100 ns.
  Read again from 1000 ns, the six warm-ups of that run were 35 to 65 % early within 0.2 ps.
- model_agreement at ff_cold, divide by 33: the model settles in 15 cycles where the fitted run
  takes 12 (25 %). The two phase errors agree to within 2 ps over the first six cycles, after which
  the model's decays by about 0.87 a cycle and ends in a tail of 3 to 5 ps between cycles 13 and 17,
  while the fitted run's falls below 3 ps by cycle 13. First attempt: the model's preset moved by
  -0.2 to +0.2 LSB in 0.1 steps (rnm.settle_run on that run's parameters): 15 to 16 cycles, so the
  tail is not the preset's static offset. Cause not run down. Run: `signoff sim ... loop --corner
  ff_cold --at ndiv=33`.
- model_agreement, second attempt: the cause is the model's preset after all. It was read from the
  fine bank's two counted points by linear interpolation in frequency, while the model's table is
  linear in 1/f^2, so mid-range the preset sat 0.23 to 0.47 LSB below the model's own lock code
  (ff_cold, divide by 33: 144.864 against 145.330). The tracking gear walks that back at 2^-9 LSB a
  cycle, so the model settled onto a 1 ps static error with a slow tail, and the first attempt's
  +-0.2 LSB moves never reached the whole offset. A discrete equation of the same loop (Icp, R + Rmid,
  C2, Kvp) followed the fitted runs' first nine cycles within 1 ps once vmid's 4 pF decoupling and the
  pump's charge per picosecond (0.53 to 0.59 mA at ff_cold, divide by 33, against 0.519 mA DC) were
  in it. Fix: the model starts at its own lock code (rnm.lock_code, 1/f^2 in the lock band). On the
  parameters of the clean-clone run of 259f282 the model then settles in 16 / 16 cycles at tt
  (fitted 16 / 17), 16 at ss_hot, divide by 32 (fitted 16) and 14 at ff_cold, divide by 33 (fitted
  13): 0 to 7.7 % (rnm.settle_run on each run's settle.params). In the loop bench on 6633bee: 0.0 / 0.0 % at
  tt, 6.7 / 0.0 % at ss_hot, 27.3 / 16.7 % at ff_cold (`signoff sim ... loop` at each corner and
  ratio). At ff_cold, divide by 32, the model takes 14 cycles and the fitted run 11, and the pump's
  charge per picosecond, which the model takes as the DC current, was the suspect left.
- model_agreement, third attempt: the model's Icp from a pulsed measurement. The model bench's
  detector deck was given eight more cycles at skews of 10 to 40 ps of either sign, with the pump's
  output sensed into the filter, and Icp was fitted as charge over skew. Against the DC current the
  pulsed slope is 0.88 / 0.90 at tt, 0.94 / 0.95 at ss_hot and 1.01 / 1.02 at ff_cold (divide by 32 /
  33), so the pulse delivers no more charge than DC and the model only grows slower. With those
  currents the model settles in 18 / 18 cycles at tt, 17 / 18 at ss_hot and 14 / 14 at ff_cold,
  against the fitted runs' 16 / 17, 15 / 15 and 11 / 12, and ff_cold, divide by 32, stays at 27.3 %.
  Run: the deck and `rnm.settle_run` on the six loop folders of the clean-clone run of 0f5ca77, by a
  script outside the tree. The change was not kept. The two traces agree within 1.3 ps over the
  first ten cycles (50.7 down to 6.2 ps), and the fitted run then falls about 0.75 a cycle while the
  model falls about 0.85, so the model's error is still 5.4 ps at cycle 13, where the fitted run's
  is 2.7 ps, and the model enters the 5 ps band three cycles later. The difference lies in the last 2 to 3 ps of the tail,
  which the settling count turns into three cycles. The 20 ps ruler's run of be62d45 read 16.7 %
  there (fitted 12 cycles), the ruler's own spread of one cycle.
- model_agreement, fourth attempt. A whole transistor run at ff_cold, divide by 32, on d7c4abb
  (every block on transistors, the integral path as RTL at ki_trk = 9, 400 ns in lock and then the
  reference 50 ps early) settled in 11 cycles, with errors of 48.2, 44.0, 38.1, 31.7, 25.5, 20.0,
  15.1, 11.9, 9.3, 6.5 and 4.3 ps over the first cycles, and the model on the pump's DC current took
  14 (27.3 %), while CI held the model against the fitted run with the 20 ps ruler (12 cycles,
  16.7 %). Cause: the model took the pump's
  DC current as its gain, and the charge per picosecond as the loop settles lies above it. The
  loop's pulses keep one sign while the error shrinks, and each leaves vctl and the replica loop off
  their rest for the next. The pump bench's deck at ff_cold with out on the loop filter, run outside
  signoff through the bench's own functions, gave 0.624 fC/ps over the skews within 20 ps when the
  skews followed the transistor loop's errors down from 48 ps, and 0.557 fC/ps on the alternating
  staircase, against a DC current of 0.556 mA. With out held at vdd/2 the staircase gives 0.69 fC/ps
  (the datasheet's figure), but that is not the loop's load. The third attempt's alternating skews
  of 10 to 40 ps had read no more than DC. Fix: the model's icp_a is the slope of a new deck of the
  model and loop benches (`measure.pump_slope_deck`), the PFD and pump on the loop filter and the
  proportional varactor, with skews of one sign shrinking by 0.75 a cycle from 50 to 2 ps, then of
  the other sign, fitted within 20 ps. At a 10 ps step and reltol 1e-4 it read 505.5 uA at tt,
  divide by 32, against 508.1 uA at 5 ps and 1e-5, in 83 against 171 CPU-seconds. On the model
  bench's own runs the slope is 505.5 / 475.2 uA at tt, 371.0 / 358.0 at ss_hot and 644.4 / 605.3
  at ff_cold (divide by 32 / 33), against DC currents of 453.1 / 425.6, 368.4 / 347.8 and 555.7 /
  519.4 uA (`signoff sim signoff/korclk.toml model --corner tt,ss_hot,ff_cold --at ndiv=32,33` on
  the tree of 8dc9633). On the parameters of the loop runs of d7c4abb (`signoff sim ... loop` at
  every corner and ratio on a clean clone), `rnm.settle_run` with the slope at 5 ps settles in
  14 / 14 cycles at tt (17 / 16 on DC), 16 / 16 at ss_hot (16 / 17) and 11 / 12 at ff_cold (14 /
  14), against fitted runs of 16 / 16, 16 / 16 and 12 / 13, and its errors at ff_cold, divide by
  32, (50.0, 44.8, 37.9, 31.1, 25.0, 19.8, 15.5, 12.1, 9.4, 7.2, 5.5 ps) follow that transistor
  run's within 1.8 ps. The model bench's rows all hold on the new Icp (bandwidth 2.51 to 3.68 MHz,
  peaking at most 0.68 dB, peaking_extreme at most 1.00 dB, jitter at most 0.846 ps).
  The converge bench refines the fitted run's ruler until two successive rulers agree. At ff_cold,
  divide by 32, the 20 ps ruler and the next (2.5 ps at the edges, 10 ps over the pulses, 25 ps
  largest step) both settle in 12 cycles (settled -0.319 and -0.025 ps), and the model with the
  slope settles in 11, 8.3 % apart (`signoff sim signoff/korclk.toml converge --corner ff_cold --at
  ndiv=32` on 8dc9633, 34 CPU-minutes with the machine loaded). The bench's third ruler (2.5 ps at the
  edges, 5 ps over the pulses, 12.5 ps largest step), run alone on a copy whose bench skipped the
  first two, also settled in 12 cycles (settled -0.058 ps). With 1.25 ps at the edges it stopped
  with "timestep too small" on the behavioural divider at 1.35 us, so the grid stays at 2.5 ps. The
  fitted deck thus converges at 12 cycles, one more than the transistor loop, and against it the DC
  model's 14 cycles are 16.7 % apart: the converged row does not show the fault, which only the
  whole transistor loop shows. The whole transistor loop with make lock's schedule at ff_cold,
  divide by 32 (`KORCLK_FULL_LOOP=ff_cold signoff sim signoff/lock.toml loop --corner ff_cold --at
  ndiv=32` on a copy of 8dc9633) locked and settled in 11 cycles to -0.020 ps (50.3, 45.7, 40.0,
  33.9, 27.2, 21.2, 16.8, 13.1, 10.2, 7.9, 5.3, 3.2 ps), and the model of the converge run settles
  in 11 as well, within 3.0 ps of it cycle by cycle. That run's detector gap read 5.527 ps, above
  the 5 ps of the project's row, which CI judges on the fitted run (0.506 ps there).
- The ten-cycle run's transistor warm-up stayed off balance at tt and ss_hot, divide by 33: its
  start code, the open-loop count moved by the fitted warm-up's lock offset, lies about 1.5 LSB below
  the transistor deck's lock code, and the lock code still drifts by about 0.7 LSB between 300 and
  560 ns. Attempts: (1) 2^-5 from 350 ns judged over 430 to 560 ns: 100 % early at -2.1 ps (tt, 33)
  and 77 % at -0.8 ps (ss_hot, 32); (2) the same with the balanced pump: 0 % at +0.3 ps (tt, 32),
  100 % at -3.0 ps (tt, 33), 100 % at -2.7 ps (ss_hot, 33); (3) 2^-4 from 250 ns judged over 350 to
  560 ns, with the balanced pump: balanced at ss_hot, 32 (57 %) and ff_cold, 33 (29 %), 100 % early
  at -1.8 ps (tt, 33) and 86 % at -1.4 ps (ss_hot, 33). The limit cycle of the integral path in
  these gears is some 25 to 40 cycles long against a 21-cycle window, and a longer transistor
  warm-up costs about 8 CPU-minutes a run. Every divider period counts the ratio and every
  segment's charge and code step has the right sign in all these runs. Runs: `signoff sim ... loop`
  at each corner and ratio.
- At ff_cold, divide by 33, the transistor pre-run's operating point failed gmin and source stepping
  (singular at the VCO buffer's coupling node xp), and ngspice's transient operating point, 10 us in
  100 ns steps by default, ran until the bench's limit. The same deck converged when rerun directly in ngspice,
  because signoff's spiceinit (ngbehavior=hsa and others, read through SPICE_USERINIT_DIR) was not
  loaded; with it the failure repeats every time. A nodeset on the bias did not help, nor did 100
  gmin and source steps. rshunt=1e12 let true gmin stepping finish there, but then the tt, divide
  by 32, pre-run failed the same way (`make lock` on a clean clone), while the sparse solver found
  both operating points. Fix: the transient operating point is bounded to 200 steps of 10 ps, and a
  transistor deck whose log shows that fallback is run again without KLU; the bias starts on its
  running branch as in the VCO bench. Runs: both failing decks with signoff's spiceinit through
  run_spice, called directly (tt, 32: KLU, 4 s; ff_cold, 33: KLU then sparse, 14 s for 0.1 ns).
- `make lock` on a clean clone of 6633bee stopped after 37 minutes: the whole transistor loop's
  warm-up was judged off balance, 23 % early decisions at +0.4 ps over 430 to 560 ns (3 of 13). Its
  code rose from 89.10 to 89.57 LSB between 330 and 560 ns, as the bias settles: 0.02 LSB a cycle,
  which 2^-5 (0.031 LSB a decision) follows only with about four decisions in five one way.
  Second attempt, 2^-4 from 250 ns as in the ten-cycle run but still judged over 430 to 560 ns:
  77 % early at -0.2 ps (10 of 13), while the 21 decisions from 350 ns were 52 % at +0.09 ps.
  Third attempt: the ten-cycle run's whole schedule, 2^-4 judged and averaged over 350 to 560 ns.
  The loop locked: settling 14 cycles, drift 0.0156 LSB, 48 % early, settled +0.029 ps, 14.365 mW,
  the model 15 cycles (7.1 %), in 50 minutes (`make lock` on a clean clone of 2ce2061 with that
  change). The target still ends with status 1, because signoff judges every row of the loop bench
  and the whole run makes neither ten_cycle_loop nor detector_gap (no ammeter on the pump's output
  in the transistor netlist).
- The fitted settling run takes 13 of a loop run's 29 minutes (clean-clone run of 764c41a): a ruled
  cycle holds about 990 time points against 244 for a cycle without the ruler, and 400 of them lie
  between 0.3 and 1.2 ns after the edge, over the pump's pulses, where the ruler forces a point every
  10 ps (each costing about four steps). Inside the pulses ngspice itself steps at about 1.7 ps, so
  the forced points there mostly add the steps that each breakpoint costs. Attempt: 20 ps over the
  pulses, the 5 ps ruler around each detector-input edge kept. Runs: `signoff sim
  signoff/korclk.toml loop --corner tt,ss_hot,ff_cold --at ndiv=32,33 -j 6` on a copy of 0c3602d
  with the change, then `.ci/run` on a clean clone of be62d45 (the same figures): the fitted run took
  9.0 to 9.6 minutes against 12.9 to 14.9 with the machine as loaded. Figures, 10 ps then 20 ps,
  divide by 32 / 33: settling 16 / 16 then 15 / 17 cycles at tt, 15 / 16 then 15 / 16 at ss_hot,
  11 / 12 then 12 / 13 at ff_cold; settled error within 0.22 ps of each other; detector gap at most
  1.27 ps; every run locked; power, ten-cycle faults and the warm-ups' balance unchanged;
  integral_sign 131.25 then 135.94 %; model_agreement at ff_cold, divide by 32, 27.3 then 16.7 %
  (the fitted run 11 then 12 cycles, the ruler's spread of one cycle). But `make lock` on a clean
  clone of be62d45 ended unlocked: the fitted warm-up's lock offset, which moves the transistor
  warm-up's start, went from -0.02 to +0.03 LSB; the transistor warm-up then hunted 0.88 LSB and the
  tracking run walked its code up 0.058 LSB with 88 % early decisions (settling 13 cycles, -0.470 ps,
  drift 0.070 LSB, detector gap 2.339 ps), where the same run with the 10 ps ruler had locked with
  56 % early (clean clone of f37c828, whose loop decks are those of 764c41a). A 0.05 LSB move of the
  start decides the whole transistor run's lock, so its warm-up is marginal, as the ten-cycle run's
  at divide by 33 (warm_up_balance). Read from that run's accumulator trace: in its 2^-4 gear the
  code hunted from 88.87 to 89.75 LSB over 350 to 560 ns, the accepted mean was 89.35, but the deck
  went on from the hunt's last value, 89.62, so the tracking gear (2^-9) spent the run walking it down
  to 89.41, nearly every decision one way. The change was taken back; the CPU cut waits for a warm-up
  whose tracking start does not depend on where a hunt of nearly an LSB happens to end.
- The whole transistor run (make lock) went from the 2^-4 gear straight to tracking, so its start
  depended on where the hunt ended. Fix: from 560 ns it halves Ki every 12 cycles down to 2^-8, as
  the sequencer's SHIFT state does, and is judged over 920 to 1040 ns. On clean clones of 4efca1c
  (10 ps ruler) and of b76d63c (the same with the 20 ps ruler), the code came down from its 0.5 to 1 LSB
  hunt to 88.94 and 88.92 LSB by 1040 ns and stayed within 0.05 LSB of that over the next microsecond
  of tracking in both, the two rulers' starts 0.02 LSB apart. Both runs were stopped by the loop
  bench's 90-minute limit at 2.15 and 2.25 us of the 2.6 us deck, while a CI run, the other make lock and a
  flow run shared the machine, so neither printed its lock verdict. Fix: make lock runs through signoff/lock.toml, which
  doubles the time-outs. On a clean clone of a4600d7 it locked after 92 minutes (settling 13 cycles,
  code drift 0.027 LSB, 64 % early, its warm-up balanced); its status was 1 only because the
  ten-cycle run's own warm-up read 24 % early (warm_up_balance).
- With the gear-down in place the 20 ps ruler over the pump's pulses came back (3b95cb6). The six
  loop runs on it met every loop row but warm_up_balance, model_agreement included (16.7 % at
  ff_cold at both ratios), with settling 12 to 16 cycles and detector gaps of 1.29 ps at most
  (`signoff sim signoff/korclk.toml loop --corner tt,ss_hot,ff_cold --at ndiv=32,33 -j 6` on a copy),
  and `make lock` on a clean clone locked after 87 minutes (settling 13 cycles, code drift 0.0195
  LSB, 58 % early). Kept.
- The integral path ran at 10 fraction bits in the transistor and fitted decks while the design and
  the model use 11, and its tracking gear was written into run.py. Fix: run.py reads both from the
  RTL (the fraction width from korclk_logic, the tracking Ki from ki_trk's reset value, now 9).

- CI refused a submission whose own clean-clone runs ended SIGNOFF OPEN: its time table listed no
  sign bench, which is what a bench stopped at its `minutes` leaves. Cause: signoff dispatches runs
  in the order of the limits file's rows, so the project's sign row starts after the loop runs,
  13 to 17 minutes in, and its two acquisition runs ran one after the other; on a loaded machine it
  took 39 of its 45 minutes here and more on CI's. Fix: the two runs side by side and a limit of 90
  minutes, as the loop bench has. Run: `signoff sim ... sign --corner tt` with a whole signoff run
  and `make lock` sharing the machine, 131.25 % in 37 minutes; the clean-clone run of 5de1fdf,
  32 minutes.

## Integral path and co-simulation (rtl/integral.sv, model/cosim.py)
- One 256-bit d_cosim output port hung ngspice: Icarus's shim carries at most 32 bits a port.
  Fix: eight 32-bit ports.
- One dac_bridge over all 256 outputs aborted ngspice 45 (a realloc of -2^31 bytes; 129 bits pass,
  200 fail). Fix: eight bridges of 32.
- The preset was not taken at start-up: the harness drove the loading clock and the load from the
  same signal (a race). Fix: a separate load signal, high before the clock edge.
- A reset given as an initial value was never seen (no falling edge). Fix: start high, fall at 1 ps.
- A 255-step loop for the thermometer made Icarus 15 times slower. Fix: a shift expression, checked
  by the bench against another arithmetic form and bit by bit.
- `<` in ngspice control lines is read as a file redirect. Fix: `lt` and `and`.
- A clone in a folder whose name held capitals could not run the loop (R-32): ngspice lowercases
  d_cosim's sim_args, so the absolute path of the compiled image pointed at a folder that does not
  exist, and ngspice printed "unable to open input file" and still ended with exit 0, leaving no
  accumulator trace. Fix: the image is named relative to the folder that ngspice runs in
  (`integral_cosim.vvp` in a loop run's own folder), a path with capitals there is refused, and a
  run whose log holds that message fails. tests/test_cosim.py runs a short co-simulation from a
  folder named CloneB, which gave no trace before the fix and, after it, the preset 100.25 held
  through the reset and six updates of -0.5 LSB once every decision was early.

## Logic (rtl/, tb/)
- The logic bench hung in its reset case and Icarus grew to 3.5 GB: it waited for a clk_log edge
  while rst_n held clk_log low. Fix: release after a clk_ref edge. Run: `make -C tb logic`.
- Icarus 13 reports `$isunknown` true for a 268-bit concatenation of known outputs, so the reset test
  failed falsely. Fix: each output is checked on its own.
- `signoff sim ... logic` crashed (no command.log): the bench deleted every log in its run folder,
  signoff's own too. Fix: the bench deletes only its own files.
- With the decisions registered in clk_log, a pair taken during the preset load moved the code after
  release (cosim demo ended at 105.75). Fix: decisions_valid is cleared during load or hold. Run:
  `make -C tb cosim-demo`, PASS.
- The first reference-step case stepped the reference while a restart was still crossing, so lock fell
  for another reason and a lock detector without the count check passed. Fix: the case waits for the
  relock before the step; the planted fault lock_without_count then gives 4 failures.
- The R-9 case passed without the configuration copy, because the parity of the last write toggle
  carried the configuration anyway. Fix: a CTRL write between two rst_n pulses; without the copy
  request the case fails 3 checks.

- The slow-reference sweep (32 references from f_div/20 to f_div/4) on the earlier RTL left 18 points
  without CAL_FAIL (slow_ref_errors 54): the 12-bit counts aliased near 18.7 MHz, and at the
  watchdog's limit ref_lost set and cleared without end. Fix: 14-bit divider counts, and the watchdog
  marks a reference slow after four gaps of 12 or more divider cycles, which suppresses the 16-cycle
  trip and sends the sequencer to CAL_FAIL. The slow mark sits below the 16-cycle limit because at the
  limit itself gaps of 16 and 17 alternate and trip ref_lost first. Run: `python3 tb/logic_bench.py`,
  slow_ref_errors 0.
- The VCO stepped +-0.5 % after lock did not catch a lock detector without the accumulated count: the
  step leaves the detector 254 of 256 early for two windows, so the balance rule drops lock with no
  slip at all. Fix: +-3 % steps as well, beyond the proportional path's reach, where the earlier logic
  held lock for the whole 20 us time-out at both ratios. Run: the logic bench with the steps swept
  over 1 to 4 % on the earlier RTL; only 3 % held lock there.
- The STATUS read after CAL_FAIL at an 80 MHz reference failed once: the status word reaches pclk some
  cycles after the port flag. Fix: a 2 us wait after cal_fail before the read.
- With lock judged on the count accumulated since tracking began, the model's offset runs (VCO 5000
  ppm off, kvp 0) gave no flag within 3 windows at both ratios. Cause: lock fell, the band search ran
  again, and lock was declared after one 256-cycle window within +-2, which a 0.5 % slip passes (1.3
  counts); each new lock restarted the monitor, which never reached its five sub-counts. Fix: lock is
  declared only when the count spans two windows or more and is within +-1, and held within +-2; the
  count check starts at the gear shift, so lock time stays at 38.2 us. Run: `signoff sim ... model
  --corner tt --at ndiv=32`, 0.625 windows and no false flag. Slips of 0.2 to 0.39 % can still be
  declared locked after a band search, so their flag comes late (0.3 %: 0.75 and 2.36 windows at
  divide by 32 and 33) or not within 3 windows (0.2 %); the specification's case is 0.5 %.

## Real-number model (model/*_rn.sv, model/rnm.py)
- The first detector model paired each input's first edge with the other input's next edge, so one
  stale divider edge shifted the pairing by a period and every later decision read early. Fix: decide
  while both inputs are high and rearm when both are low. Run: `python3 model/rnm.py settle --ndiv
  32`, 14 cycles.
- The transfer fit used the measured reference edges as its time axis, which cancelled the
  modulation. Fix: the nominal 10 ns grid.
- A `case` on a string failed at run time in Icarus 13 (width mismatch). Fix: an if/else chain.

## Model bench (model/measure.py, model/budget.py)
- Bands 0, 15 and 0 in one VCO transient read band 15 at 3.4586 GHz against 3.4913 GHz settled, so the
  lock band came out 6 instead of 7 (tt, divide by 33). Cause: the band switches' 40 kOhm bias
  resistors settle for several ns. Fix: one static run per band.
- The detector deck stalled with "timestep too small" at a 4 ps step ceiling when ref fell while div
  was high. Fix: 20 ps ceiling.
- The flip-flop on `early`, clocked from ref, delayed ref by 4.7 ps against div, so every decision
  went early. Fix: the flop has its own clock buffers.
- The pump's .noise operating point with both currents on converged with vctl at 0.02 V at ff_cold,
  reading the noise about 400 times low. Fix: a 1 kH choke from vmid holds vctl's DC level in that
  deck only (mismatch current 0.23 uA).
- Pump flicker weighted by the pulse duty gave a pump term of 0.98 ps (total 1.075 ps at tt, divide by
  33). Cause: flicker stays correlated over each pulse. Fix: the slow part weighted by duty squared
  (0.57 ps).
- A first circuit fault (the varactor at twice its width, Kvp 201 MHz/V) put the bandwidth above the
  model's 6 MHz tone range, so the bench stopped without a figure, which is a crash and no catch.
  Fix: the pump-mirror fault, which fails the bandwidth row (1.41 MHz at tt, divide by 32).

- With the pump's dummy switches, the model bench's VCO lock deck at ff_cold, divide by 33, failed
  its operating point with the sparse solver and hung in ngspice's transient fallback until the
  bench's limit, so every model row lost that run in the clean-clone run of 259f282. The deck now
  bounds the fallback and is rerun with KLU, which finds the point; the pump's .noise deck then
  fails the same way and cannot use KLU (`signoff sim ... model --corner ff_cold --at ndiv=33`).
  The landing CI of 3fce68b then lost the model bench at ff_cold, divide by 32, on the pump's
  pump_noise_on deck. Cause: the check treated every transient operating point as a failure, but the
  pump's noise decks hold no oscillator, and there ngspice's transient fallback only ramps the
  supplies to the settled bias and reports "Transient op finished successfully" (vmid 0.945 V, the
  choke's current 31 pA). Fix: a noise deck whose every transient operating point finished is
  accepted; any other deck is still run again with the other solver. Run: `signoff sim ... model
  --corner ff_cold --at ndiv=32` and `--at ndiv=33`: every model row met (bandwidth 3.10 / 2.87 MHz,
  peaking 0.40 / 0.52 dB, peaking_extreme 0.74 / 0.91 dB, jitter 0.58 / 0.60 ps).
- A model run took 4.5 to 5.7 CPU-minutes, most of it in the VCO decks at a 3 ps step (R-13). Fix: a
  6 ps step with the trapezoidal frequency correction (band 0 at tt reads 3.018397 GHz against
  3.018423 at 3 ps), the locked band's codes and Kvp in one deck, and 12 impulse-sensitivity kicks
  in place of 20 (jitter_rms_ps 0.7006 against 0.7029 ps). Run: `signoff sim ... model --corner tt
  --at ndiv=32`, 137.5 CPU-seconds against 294.4. Kvp moved by -1.3 % (101.90 against 103.23 MHz/V)
  because the frequency still creeps for some ns after a vctl step, so Kvp depends on its windows.
- The model settled in 14 cycles at tt, divide by 32, where the fitted loop took 12 and an unlocked
  transistor run 11, and the model bench's Kvp (101.9 MHz/V) moved from 102.4 to 104.1 MHz/V as its
  windows moved later. Cause: the decks held vctl 50 mV from vmid through an E source on vmid, and
  vmid (the bias divider behind it, 2.5 kOhm with 4 pF, a 10 ns time constant) moved under the 5 uA
  that the offset drove through R. In the loop the same resistance carries the pump's current, so the
  proportional path's resistance is R + 2.5 kOhm, 25 % above the R that the model used. Fix: Kvp
  against vctl's own mean in each window (99.64 MHz/V, and 99.16 to 99.68 over the same windows),
  vmid's source resistance measured in the pump-gain deck (2.501 kOhm at tt) and added to R in the
  model, one pole at (R + Rmid) C2 (within 4 % of the two-pole impedance up to 5 MHz). Run:
  `signoff sim ... model --corner tt --at ndiv=32`, bandwidth 3.90 MHz (2.95 before); the model then
  settles in 11 cycles (`python3 model/rnm.py settle --params` on that run's params.txt).
- With vmid's resistance counted, the budget's extremes (Kvp +15 %, Icp R +10 %) gave 5.08 MHz at tt
  against the 4.5 MHz limit. Fix: R 7.5 kOhm, so that R + Rmid is the planned 10 kOhm. Runs:
  `signoff sim ... model --corner tt --at ndiv=32` and `--corner ff_cold`: 2.79 and 3.01 MHz, and
  2.07 to 4.00 MHz at the extremes.

- Bandwidth and peaking were measured on a weakened loop (R-18): 15 tones of 2 ps and 1.4 ps of
  injected noise gave the detector 4.0 to 4.6 ps rms, so its gain fell to 0.30 to 0.35 of the locked
  loop's. Fix: the injected noise is the budget's detector sigma less the model's own (its DSM and
  decisions) and the tones' share; each of 13 tones from 0.1 to 8 MHz leaves 0.15 ps at the detector;
  160 us records in 8 parts, and bandwidth and peaking from a weighted fit of the loop with its errors
  from leaving one part out. Run: `signoff sim ... model --corner tt --at ndiv=32`, 0.46 dB and 2.91 MHz
  (0.30 dB and 2.79 MHz before).
- The fit with the loop delay free wandered from 0 to 3.7 ns between seeds and moved the bandwidth by
  0.2 MHz. Fix: the delay is held at the divider's. Run: four seeds at tt, divide by 32, bandwidth
  2.80 to 3.02 MHz (2.78 to 3.19 before).
- Tracking Ki 2^-9, the first attempt at peaking within 1.5 dB at DR-1's four extremes (1.59 to 1.71 dB
  by the linear equations at the true detector noise with 2^-8): peaking_extreme_db 0.74 (tt, divide by
  32), 0.83 (tt, 33), 0.68 (ss_hot, 33) and 0.71 dB (ff_cold, 33); lock 37.58 us. No second attempt
  was needed.
- With two records at most, the peaking's error stayed over 0.12 dB at tt and ss_hot, divide by 33,
  and the model bench stopped there in a whole signoff run. Fix: up to four records. Run: `signoff sim
  ... model --corner tt,ss_hot --at ndiv=33`, both with figures.
- With the planted pump-mirror bug the loop is so slow that four records pin the peaking only to
  +-0.12 to +-0.38 dB, and the bench stopped on that, so spec:bandwidth got no value and the fault
  was not caught. Fix: a figure whose own error is over its limit (0.12 dB for peaking, 0.15 MHz for
  the bandwidth) is left out with the reason on stderr, and the bench exits 0 when nothing else is
  missing. A crash, a lost lock or any other missing figure still fails the bench. Run: `signoff run
  ... --only faults` on a copy of the tree: with the bug the bandwidth is 1.36 to 1.70 MHz at the six
  runs and the peaking rows have no value.
- With the port gating removed (DR-6's planted bug) the model bench stopped without a monitor_flag
  figure: the outage run printed a failure line when no mon_flag came, and the power-up run without a
  reference, whose flag never came either, computed a negative wait before the reference arrived and
  ran to its 3000 us stop. A stopped bench catches no fault. Fix: a missing flag is printed as the
  time watched and counted as that many windows, a lower bound, the power-up run watches 3 windows and
  joins the monitor_flag cases, and the wait before the reference arrives is never negative. The
  tree's figure is unchanged (0.6249 windows); the patched copy gives 12.9177
  (`signoff sim signoff/korclk.toml model --corner tt --at ndiv=32` on both).

## Pump group (pfd, cp, lf_prop, bbpd, bias)
- Bias start-up took 1.7 us: the enable device was a source follower near threshold. Fix: a diode
  from vgp with the enable switch sourced at vgn; 199 ns.
- At ss, 1.71 V, -40 C the bias took about 2 us to start from a 20 ns supply ramp (1.98 us with
  resistors and capacitors high) and 6.3 us after a 10 us ramp. Cause: the start-up diode from vgp
  conducts only while vgp - vgn exceeds its threshold, which body effect raises there (its source
  sits on vgn near 0.55 V). It cut off 30 to 50 ns into the run with vgp still at 1.2 to 1.3 V, above
  the PMOS pair's turn-on near 0.75 V, so the beta multiplier escaped only by its own regeneration
  from nA. A low-Vt NMOS diode of the same and other sizes gave 0.68 to 0.71 us. Fix: an lvt PMOS
  (2/2 um) from vgp to the enable switch, gated by the V/R node x: it conducts while x is low, before
  the V/R loop runs, and is off once x sits at vmid. Start-up 0.16 to 0.20 us at the four slow, cold
  crossings and 0.08 to 0.12 us at tt, ss_hot and ff_cold (both supplies and currents within 99 %),
  with ib_vco and ib_cp unchanged to six digits in `.op` at tt, ss_hot, ff_cold and ff, 1.71 V, 125 C
  with both passives low, where the start-up device leaks 43 pA. Runs: the bias with lf_prop and
  diode loads in decks of its own, with signoff's corner headers and start-up file.
- The V/R amplifier's pass PMOS sat in triode (ib_cp -1.7 %). Fix: low-Vt pass device and loads; +0.3 %.
- Pump zero-charge skew of -145 ps: the idle PMOS switch opened before the out switch closed, and the
  charge on the tail's drain went to out. Fix: upb = inv(Q), up = inv(upb), so the out switches lead
  the idle switches on both edges.
- Pump switches starved (tail VSD 0.46 V) with regular-Vt switches near mid-rail. Fix: low-Vt switches.
- C2 on vctl is 1.616 / 1.611 pF at ss_hot, divide by 32 / 33, against the 1.5 pF budget that
  keeps the filter pole at least 4.4 times the crossover (it sat at 4.44 there). XC2 is 1.184 pF
  of it (the MIM's high corner), the varactor, pump and wires 0.43 pF. Attempt 1: XC2 from 22.8 to
  21.3 um square, so C2 is 1.4665 / 1.4619 pF at ss_hot and the pole 4.89 times the crossover, at a
  cost of 0.6 to 0.8 dB of ref_spur (-53.92 dBc at ff_cold), 10 % more vctl ripple at the VCO
  frequency and 1.7 % of bandwidth. The last moves the DR-1 low extreme (Kvp x0.85, Icp*R x0.9) from
  1.988 / 1.900 to 1.975 / 1.870 MHz at ss_hot and puts tt, divide by 33, below 2 MHz as well
  (1.960). The loop at ss_hot, divide by 32, settled in 16 cycles with the model 0.0 % apart. Runs:
  `signoff sim signoff/korclk.toml model --corner tt,ss_hot,ff_cold`, `... spur` and `... loop
  --corner ss_hot --at ndiv=32` on copies before and after. Not kept: the bandwidth lost at the
  extremes has to come back through loop gain first, and Icp (R + Rmid) is already 4.79 V at
  ff_cold.
- At the four ss, 1.71 V, -40 C crossings the pump's held zero-charge skew is +5.75 to +51.4 ps and
  on the filter it has no zero within +-20 ps (doc/crossings.md). Cause: the up switches are lvt
  NMOS with their source on out and their body on vssa. With 0.855 V of body bias and 0.855 V of
  gate drive one 4/0.15 um unit saturates near 30 uA at ss, -40 C (64 uA at tt) but must carry 44
  to 59 uA, so the switch, not the PMOS source, sets the up current; tp rises until the source goes
  linear and the replica loop drives vbp down (a DC sweep of one unit). Four attempts on a copy,
  each run with `signoff sim signoff/korclk.toml pump --corner tt,ss_hot,ff_cold -j 1` and the pump
  bench at ss_cold_hh and ss_cold_ll on a copy of the configuration with those corners
  (held / filter skew in ps):
  1. The up switch's body on out and the replica's on x, in deep n-well: the crossings drop to
     +5.10 / +12.41 and +6.81 / +14.28, but the gate-body capacitance couples onto out and the
     filter zero sits 6 ps off the held one (tt +2.237 / +8.284).
  2. The bodies on tp (xp for the replica): the switch drop at ss_cold_ll falls from 0.70 V to
     56 mV and the crossings come to -1.51 / -4.08 and -1.02 / -4.64, but the held skew moves by
     -1.1 to -3.1 ps at the sign-off corners (tt -2.553, ss_hot -3.773).
  3. As 2, with the PFD's down driver at 0.885 of the up driver (was 0.912): tt -0.51, ss_hot
     -1.648, ff_cold +1.552, ss_cold_hh +1.663, ss_cold_ll +2.169 held, every filter zero found.
     The spread over the five corners stays 3.2 to 3.8 ps, so no uniform trim fits +-1 ps.
  4. As 3 with the dummy switches at 10 um: the held skew did not move (ss_hot -1.724, ff_cold
     +1.446) and the filter zero moved +2.6 to +4.6 ps.
  None kept. The body tie fixes the headroom, Icp is unchanged (529.5 uA at ss_cold_ll), and the
  residual runs negative hot and positive cold, so the next attempt needs a correction that differs
  between hot and cold. The tie also needs a deep n-well around the up switches, whose capacitance
  lands on tp.
- Poly-resistor tails in the replica amplifier moved the zero-charge skew by 59 ps (25 mV offset
  between idle and out). Fix: back to ib-mirrored MOS tails.
- dfrtp_2 flops, or dfrbp_1 with Q_N, made the skew worse (+35 / -120 ps). Kept dfrtp_1.
- The first detector, a StrongARM sampler clocked by ref with data div/divb, balanced at +32.5 ps at
  tt: a sampler decides some 30 ps after its clock edge. Fix: a symmetric sense-amplifier arbiter in
  which ref and div each clock their own half (first rising edge wins); its bracket is -0.26 to 0 ps
  at every corner (`signoff sim ... pump`).
- The arbiter's first keeper PMOS, gated by oa with its drain on early, coupled early's swing back to
  oa: about 0.3 ps of memory of the last decision. Fix: isolating inverters before the set/reset.
- Set PMOS sourced from the opposite half could not overpower the keeper in time (the loser sagged to
  1.3 V). Fix: inverters driving NMOS set/reset.
- An inverter powered from the other half conducted during precharge and held oa at 0.36 V. Dropped.
- The pump's zero-charge skew was first measured at 80-90 ns, before its replica loop settled: -3.1 ps
  reported, about -43 ps after 200 ns. Cause: the up window runs late (a 400 ps rise on the idle
  switch's gate) and the replica loop has two low poles and rings with each cycle's charge.
  Fixed by the switch and driver changes below.
- NMOS switches on the up current had too little gate drive (source near vctl): -70 fC a cycle. Dropped.
- All-PMOS steering: the down switch (|VGS| 0.9 V) passed about 5 uA/um and starved the
  sink. Fix: low-Vt NMOS switches for both currents.
- Switch units of 1.33 um fell in a narrow-width model bin with a 0.37 V drop (0.65 V at ss_hot with
  2 um units), pushing the PMOS source out of saturation. Fix: 4 um units.
- The replica switch as one narrow device against a wide main switch: unequal drops, 4.8 uA net.
  Fix: the main switches are m = 9 copies of the replica's device, so the 9:1 ratio is exact.
- Complementary switch drive (two inverters against an inverter and a pass gate): the gates crossed
  near 1.2 V, the switch nodes swung 0.4-0.5 V and the skew was -15 ps. Fix: a make-before-break
  driver of two cross-coupled NANDs per flop (-4.9 ps).
- The remaining -4.9 ps with equal drivers: the switches' channel charge splits unequally (out is the
  up switch's source but the down switch's drain), and the skew is sensitive to the load on the
  flop's Q. Fix: every width of the down driver is 0.93 of the up driver's (a fixed design sizing, not
  a trim). The corner figures of -1.08 ps (ss_hot) and +1.44 ps (ff_cold) came from decks run directly
  in ngspice without signoff's start-up file (ngbehavior=hsa); the pump bench under signoff gives +0.038,
  -0.122 and +0.889 ps at tt, ss_hot and ff_cold (`signoff sim ... pump`).
- Three attempts on the corner skew, run directly in ngspice without signoff's start-up file, were not kept:
  dummy switches on upb (-5.63 ps ss_hot, +0.78 ff_cold), dummy switches on dnb (+8.54, +5.84), idle
  NANDs widened 1.4 and 1.17 times (+14.7, +17.4, +13.8 at tt).
- The tolerance moved the ff_cold skew by up to 0.08 ps (0.901, 0.969, 0.889 ps at reltol 1e-3, 1e-4,
  1e-5). Fix: the pump bench runs at reltol 1e-5 and a 5 ps step.
- A +-2 ns acquisition pair at the start of the staircase disturbed the next five cycles (slope 0.70
  instead of 0.58 fC/ps at tt). Fix: the pair runs last.
- The pump's m=9 switches drew one mismatch for nine units. Fix: nine instances each.
- The static phase error under mismatch misses 30 ps at every corner: worst 55.07 ps at tt, 78.60 at
  ss_hot, 41.74 at ff_cold (`signoff sim ... spe`, 30 samples a corner). Cause, traced at tt sample 1
  (pump zero -17.2 ps): the up window is 21 ps longer than the down window, 13.7 ps of it from the
  kit flip-flops' clock-to-Q mismatch, 4.6 ps from reset-to-Q and about 3 ps from the drivers; the
  currents match. A 9-unit replica did not help. Open: PFD flip-flops sized for matching.
- Attempts on the static phase error, each run in a copy of the tree with `signoff sim ... spe` and
  `signoff sim ... pump`: (1) the kit flip-flops replaced by two-stage dynamic flops with main devices
  at L = 0.3 um: worst 53.3 ps of 10 samples at tt (sigma of the zero-charge point 17.1 ps), the longer
  devices slowed the flops; (2) down driver at 0.85 of the up driver: nominal skew moved only 1.2 ps;
  (3) the dynamic flops at L = 0.15 um and 6 um main devices, the driver input inverters and every
  detector device three times wider: worst 44.9 ps of 10 samples at tt and 61.0 at ss_hot; (4) the
  down flop's output pull-down trimmed to 2.54 um for the nominal skew (-0.131, -0.744, +0.733 ps at
  tt, ss_hot, ff_cold); (5) that design with 30 samples: worst 40.38 ps at tt (5 over) and 53.75 at
  ss_hot (7 over). With the pump's mismatch switched off in the sample decks (MC_MM_SWITCH=0 on its
  instance) the zero-charge point keeps a sigma of only 2.3 ps at tt and 3.0 at ss_hot, and the pump
  gives 27 to 32 ps in the worst tt samples, about 40 % of it from the idle buffer's input pair
  (XMb1, XMb2). The row stays open with the kit-flop PFD, which the loop runs were made with; the
  next step is a pump with a larger idle-buffer pair and smaller charge on its tail nodes.
- The spur bench's band search in one transient picked band 9 (3.277 GHz at tt), because a band
  switch settles for about 2 ns; with a 5 ns warm-up Kvp read 67.8 MHz/V against 85.9 with 10 ns.
  Fix: bands 0 and 15 in separate runs, a 10 ns warm-up and low-high-low vctl steps.
- The idle buffer's offset was -5 mV with an NMOS input and -3.5 mV with a PMOS input and 4/1
  mirror. Fix: 2/1 mirror (about 0.04 mV).

- A mismatch sample of the spe bench took about 26 CPU-seconds, and the pump's zero-charge skew was
  extrapolated from a fit over +-20 ps although samples put it as far as -78 ps. Fix: skews out to
  +-100 ps, a fit around the pair of skews that brackets the zero (the bench fails when none does),
  4 warm-up cycles, and the step left to the truncation error. A 200 ps step ceiling with default
  tolerances left the charges 1 to 9 fC rms off a smooth fit, because charges under 10 fC escape the
  error control; chgtol=1e-16 brought it to 0.33 fC. Run: `signoff sim ... spe` at tt, ss_hot and
  ff_cold, 13.6 CPU-seconds a sample. The zero moved by at most 1.7 / 7.0 / 2.8 ps, and a detector
  decision flipped on some samples (tt sample 12: bracket edge -14.02 to -7.70 ps). A 2 ps step with
  reltol 1e-5 gives -7.62 ps there, so the old figure was the wrong one. Against that reference (tt,
  samples 2, 5, 6, 12 and 13, decks rerun directly in ngspice) the bench's settings are within 0.63 ps on every
  bracket edge and 0.57 ps on the zero. A 5 ps step with reltol 1e-5 is within 0.13 ps, but at about
  115 CPU-seconds a sample (nearly 3 CPU-hours for 90 samples) it does not fit in CI.

## Divider (prescaler23, div2, mc_logic, retime)
- MC settled too late: stage 1 was clocked on the prescaler's q with M10 pulling q1 straight to ground
  (as drawn in "Design and Analysis of Ultra Low Power True Single Phase Clock CMOS 2/3 Prescaler",
  section VI), leaving MC one VCO period: 356 ps at ss_hot against 303 ps at 3.3 GHz. Fix: stage 1
  clocked on qb, M10 in DFF1's clocked foot; the window became (T/2, 2T - wake-up).
- Retiming on qb2 had -13 ps setup margin at 3.6 GHz ss_hot (two divide-by-2 delays plus R1's).
  Fix: retime R1 on qb1; margin 149 ps (DR-9).
- `wrdata char_$&k.txt` in an ngspice control loop is not expanded. Fix: the loop written out.
- A divider bench stepped in frequency with the real loads would have taken about 23 CPU-minutes a
  corner. Fix: a linear chirp from 2.75 to 3.65 GHz over about 95 output periods, every period
  checked (12 to 14 CPU-minutes).
- That chirp still took 12.5 CPU-minutes a corner. Fix: 50 output periods in place of 95, a fixed
  10 ps step (edges within 1.1 ps of those at 6.25 ps, the prescaler's output within 3.5 ps) and only
  the written vectors saved. With the chirp still at 2.75 to 3.65 GHz the first and last counted
  periods moved inward (2.780 and 3.627 GHz at tt), so it now runs from 2.74 to 3.66 GHz. Run:
  `signoff sim ... div` at each corner, 4.1 to 4.5 CPU-minutes.
- Before the prescaler was drawn, its schematic counted divide by 33 right only up to 4.054 GHz at
  ss_hot (12.6 % above 3.6 GHz; divide by 32 to the sweep's top, 4.394 GHz), stepped upward from
  2.8 GHz in 10 MHz steps by the `pre` bench. Cause: mc fell 387 ps after the clock edge that starts
  the divide-by-3 cycle (prescaler about 90 ps, first div2 140 ps, mc_logic 140 ps), 100 ps before
  the edge at which DFF1 takes q high, while the header needs about 75 ps to raise vh, so s11 was
  precharged only to 0.7 V at 4.1 GHz. Fix: mc_logic's q1n inverter 2.0/1.0 um and both mc drivers
  3.0 um, div2's stage-3 devices 2.4/1.6/1.6 um, the prescaler's qb inverter 3.0/1.5 um and the
  header 4.5 um. Fixed-frequency runs at ss_hot then counted right to 4.4 GHz (each change alone
  reached 4.2 to 4.3 GHz, the mc drivers alone failing at 4.3 GHz with an extra divide-by-3 cycle),
  and the schematic counted both ratios right to the sweep's top, 4.394 GHz, at ss_hot and tt and
  4.399 GHz at ff_cold, with the div bench at ff_cold still 2.762 to 3.645 GHz and a retiming margin
  of 198.1 ps. Runs: `signoff sim signoff/prescaler.toml pre --corner C` on the schematic, before and
  after, and `signoff sim ... div --corner ff_cold`.

## VCO, banks and buffer (coil, vco_core, varactor_prop, band_bank, fine_bank, vco_buf)
- The first core (20/40 um pairs) left the tail at 54 mV, drawing 1 mA of 4. Fix: pairs of 48/240 um.
- With the tank's common mode at 0.97 V, vctl = VDD/2 sat on the falling side of the varactor's dC/dV.
  Fix: a wider PMOS pair lifts the common mode to about 1.09 V, and a low-Vt varactor puts the dC/dV
  peak near VDD/2 (Kvp 105.9 MHz/V at tt).
- A supply node named `vdd` on the 269-port vco instance was read as the parameter and became a
  floating node "{vdd}": the VCO was dead and the bench read a false 6.5 GHz. Fix: the bench's supply
  node is named vsup (the loop's decks use vdda/vddd).
- The first tank ran at 4.0-6.2 GHz. Fix: a fixed 1.34 pF MIM across the tank, fine units lengthened
  from 0.45 to 0.65 um, band unit MIM from 8.1 to 7.6 um.
- The first buffer's weak first stage and antiphase latch left ckp swinging 0.28-1.16 V. Fix: latch
  removed, both stages enlarged.
- Buffer duty read 67 %: the 50 kOhm x 160 fF self-bias (8 ns) was still settling. Fix: 10 kOhm, duty
  measured late in the run.
- The tuning bench took 9.3 minutes a corner. Fix: one transient per band covers both fine ends
  (bits switch mid-run): 5-6 minutes.
- The vctl capacitance from a 50 mV step's charge was swamped by the tank's common-mode drift. Fix:
  measured on the varactor alone, driven by the measured swing and common mode.
- At ss_hot the swing was 0.720 V, the ckp duty 46.4 %, Kvp 117.8 MHz/V and the band step 38.8 MHz.
  First change: tail 160 to 320 um with its diode doubled, band unit MIM 7.6 to 7.3 um with the fixed
  MIM 25.7 to 26.35 um, varactor 15 to 14 fingers, tail filter 5 to 2 kOhm: swing 1.067 V, Kvp 104.68,
  step 35.17 MHz, duty still 47.79 % (`signoff sim ... vco --corner ss_hot`). The buffer's output PMOS
  at 13 um overshot the duty to 52.90 %; at 12 um (P/N 2.4) every ss_hot budget is met, duty 50.43 %.
- The repeated vmid point moved 0.12 MHz at tt after a 50 ns warm-up: the tail gate filter and the
  off band switches (40 kOhm, 10 to 20 ns) were still settling. Fix: 2 kOhm filter and 80 ns warm-up;
  repeat 0.002 MHz at ss_hot (`signoff sim ... vco --corner ss_hot`, design review R-2).
- At ss_hot band 0 was still growing 15 ns after a 50 fC start-up kick. Fix: a 1 pC kick.
- A band change inside one transient moved the frequency by up to 5 MHz for over 40 ns. Fix: a fresh
  operating point for each band.
- The fine bank's unit drivers (1280 devices) made a VCO transient 6.5 times slower per ns, and a
  VCO bench corner took 28 to 30 CPU-minutes. Fix: every VCO deck merges the units whose bits hold
  still (and, in the band sweep, all units of a side, which share one bit waveform) into one group
  with m on the kit devices; 227 to 255 CPU-s a corner, the same Kvp and sweep waveforms as the
  as-drawn bank at tt (`signoff sim ... vco --corner tt,ss_hot,ff_cold`).
- The fine-bank monotonicity check failed at ff_cold (-0.010 MHz at 127 to 128, -0.083 MHz at 253 to
  254). Cause: 2 ns windows after a 0.5 ns settle, where scatter and drift were near one LSB. Fix:
  three stairs of their own (codes c, c+1, c+2, c+1, c in 6 ns slots after an 80 ns warm-up, each
  code's two visits averaged) and a step must exceed a quarter LSB; single-LSB steps 0.230 to 0.262
  MHz at the three corners (`signoff sim ... vco --corner tt,ss_hot,ff_cold`, design review R-2).
- A 40 ns stair warm-up left 0.19 to 0.27 MHz of curved drift across a tt stair, which the up-and-down
  order does not remove. Fix: 80 ns; drift 0.009 MHz or less at tt.
- The fine-bank monotonicity check failed at codes 253 to 255 at ss, 1.71 V, -40 C with resistors low
  and capacitors high. Cause: not the bank. That deck found no operating point, and ngspice's
  transient start-up left the bias in its zero-current state (x at 0 V, vgr at 1.335 V), so the
  tank was silent for 70 ns and its swing grew across the stair's slots; code 253's two visits read
  3.2555 and 3.2466 GHz (the vco bench rerun at that crossing on 06377da, doc/crossings.md,
  section Fine-bank monotonicity at the slow, cold crossings). With the bias's new start-up device
  (901f68f) no crossing deck needs that start-up and every stair passes, steps 0.2064 to 0.2480 MHz
  at the four slow, cold crossings.
- The VCO bench gave the bias a fixed nodeset (vgn 0.8 V, vgp 0.45 V) and never checked that it
  ran. On 1962bbf at ss, 1.71 V, -40 C, two band-sweep decks failed to converge (singular matrix at
  xvco.xbuf.xp) and ran about 810 s each, and the stair deck above started with the bias at zero
  current. Fix: the bench first runs the crossing bench's bias deck (the bias with its filter alone)
  and takes every deck's nodeset from its five inner nodes. It stops when the core's mirror current
  is below half its operating-point value at a deck's first instant or at the start of its
  measurement, and it rejects a stair whose two visits to one code differ by more than 0.1 MHz, the
  Kvp repeat tolerance, leaving the stair figures unprinted. Every figure and `tuning.csv` at tt and
  ss_hot are unchanged (`signoff sim ... vco --corner tt`, `--corner ss_hot`, before and after); at
  ss, 1.71 V, -40 C with resistors low and capacitors high the stairs pass with visits within 0.028
  MHz. The stop on a dead bias has fired only in unit tests, because no current deck starts with it
  off.
- The crossing bench stopped at its 5 minutes at ss, 1.71 V, -40 C with resistors and capacitors low
  (signoff/crossings.toml, ss_cold_rclow). Cause: band 0's deck failed its gmin and source stepping
  under signoff's start-up file (`ngbehavior=hsa`), and ngspice's transient operating point then ran
  10 us at the deck's 6 ps largest step; the bias's beta multiplier and V/R loop each have a
  zero-current state, and the fixed nodeset (vgp 0.45 V) lay far from that corner's 0.31 V. Nodesets
  on more bias nodes at fixed values or more gmin steps converged by chance in one try each and not
  in the other. Fix: the bench runs the bias with its filter alone (dynamic gmin converges at once)
  and sets the whole deck's nodeset from its five inner nodes; the corner then runs in about a
  minute, with unchanged figures at the four other crossing runs (doc/crossings.md).
- With the drawn prescaler's extraction on ckdiv (3.1 fF of clock wiring in the cell), the crossing
  bench at ss, 1.71 V, -40 C with resistors and capacitors low read a ckdiv duty of 47.76 % in band 15
  (duty error 2.24 % against 2, where the schematic had given 1.39 %), while ff_cold read 51.55 %: the
  divider drive (5/3 um into about 25 fF) had slower edges for its load than ckp's driver, so its
  duty spread over the corners by nearly the whole window. Fix: the divider drive and its dummy
  7.5/4.5 um, the same P/N. Duty error 0.74 % at that crossing and ckdiv 50.50 % at ff_cold, the
  buffer 3.98 mW there against 3.81. Runs: `signoff sim signoff/crossings.toml crossing --corner
  ss_cold_rclow` and `signoff sim ... vco --corner ff_cold`, both on the extraction.
