# korclk

korclk is a 3.2/3.3 GHz hybrid LC PLL in SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 125 °C). It is the
transmit clock IP of a serial link running 6.4 and 6.6 Gb/s half-rate, with a built-in frequency and
lock monitor. A 100 MHz reference divided by 32 or 33 gives 3.200 or 3.300 GHz.

A tri-state PFD and a current-steering charge pump drive a resistor to mid-rail with a ripple
capacitor, which tunes a varactor and forms the proportional path. A sense-amplifier bang-bang
detector feeds the digital integral path, an accumulator with a first-order delta-sigma modulator on
a 255-unit thermometer fine bank. A 4-bit MIM band bank sets the range of a complementary
cross-coupled LC oscillator. The divider contains a TSPC 2/3 prescaler, four TSPC divide-by-2 stages
and cascade retiming. The prescaler's PMOS header takes its first flip-flop off the supply in
divide-by-2. The logic (sequencer, band search, integral path, lock detection, watchdog, monitor and
APB registers) runs at 50 MHz, the reference halved. The analog blocks are transistor-level SPICE on
the PDK's devices, and the logic is synthesisable SystemVerilog.

## Block diagram

```
ref 100 MHz ─► buffer ─┬──────────► PFD ──► CP ──► vctl ── R to vmid ∥ C2 ──► proportional varactor ─┐
                       │             ▲                                                                │
                       ├──► BBPD ─early─► korclk_logic @ ref/2: integral (Σ decisions · Ki, 8.10 accumulator) ─┬─► 255 thermometer units ─► fine bank
                       │      ▲      │                                      first-order DSM ──────────────┴─► dither unit ────────► fine bank
                       │      │      │     band search, band hop ─────────────────────────────────────────────► 4-bit MIM band bank
                       │      div ◄── cascade retime ◄── 4 × TSPC ÷2 ◄── TSPC 2/3 (MC) ◄── vco_buf ◄── LC core + coil (pi model)
                       │      │                                                               └──► ckp / ckn (3.2/3.3 GHz)
                       └──────┴──► monitor (div/2 over 8192 reference cycles), watchdog on div, lock detect
```

## Files

| path | contents |
|---|---|
| `cells/` | one leaf block per file (bias, coil, vco_core, varactor_prop, band_bank, fine_bank, vco_buf, prescaler23, div2, mc_logic, retime, det_driver, pfd, cp, lf_prop, bbpd), the levels above them (vco, divider, korclk_analog) and the generators of fine_bank and korclk_analog |
| `rtl/` | korclk_logic and its modules (clkgen, seq, band_search, integral, lock_detect, watchdog, freq_count, monitor, regs) |
| `tb/` | the integral path's bench, the reset test and the logic bench |
| `model/` | real-number models of the analog half (`*_rn.sv`), their testbench and runner (`rnm.py`), block measurement (`measure.py`), noise budget (`budget.py`), loop runs (`run.py`), the RTL inside ngspice (`cosim.py`) |
| `benches/` | VCO, divider, prescaler, pump, spur, static phase error, crossing and flow benches, and three characterisation commands outside CI: the bias start-up (`bias_start.py`), each block's supply current (`block_power.py`) and the analog area estimate (`area.py`) |
| `layout/` | Magic scripts of the two drawn cells, prescaler23 and div2, and the script of their plot |
| `flow/` | korclk_logic through OpenROAD-flow-scripts (sky130hd): `run.sh`, `config.mk`, the SDC, the flow's hooks, the sign-off timing script that `benches/flow.py` runs at each corner, and the locked-state testbench and OpenSTA script of the logic's power |
| `signoff/` | sign-off configuration (`korclk.toml`), the second configuration of the two crossings with passives against the transistors (`crossings.toml`), the drawn prescaler's configuration (`prescaler.toml`), make lock's configuration (`lock.toml`), the locked limits and the pending list |
| `tests/` | unit tests of every measurement and of the co-simulation from a folder named with capitals, their inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | datasheet, design review, failures, crossings and plots |

## Results

The figures come from `.ci/run` on a clean clone of commit 4cc9411, which runs `make test`, unless a
row names another run. That run exited 0 on 2026-12-24, with SIGNOFF OPEN for `signoff/korclk.toml`
and `signoff/crossings.toml` and SIGNOFF PASS for `signoff/prescaler.toml`. A row marked 8dc9633
comes from `signoff sim signoff/korclk.toml BENCH --corner tt,ss_hot,ff_cold --at ndiv=32,33` on
the tree of 8dc9633 (the `converge` bench at ff_cold, divide by 32, alone), where the model's Icp
became the pump's charge slope as the loop settles. `.ci/run` on a clean clone of 6acdf8b printed
the same figures for those rows. Corner tt is 1.8 V and
27 °C. Corner ss_hot is 1.71 V and 125 °C with resistors and capacitors high, and ff_cold is 1.89 V
and -40 °C with them low. The source column says whether a figure comes from transistors (schematics
with estimated wire loads, with the drawn prescaler23 and div2 extracted), the real-number model or a
model estimate. A row marked pending is listed in `signoff/pending` with its reason.

### Rows of the specification

| row | limit | tt | ss_hot | ff_cold | source | state |
|---|---|---|---|---|---|---|
| range_low: coverage low (GHz) | <= 3.17 | 2.9601 | 2.8177 | 3.1038 | transistors, `vco` | met |
| range_high: coverage high (GHz) | >= 3.33 | 3.4918 | 3.3494 | 3.6364 | transistors, `vco` | met |
| band_overlap (% of a step) | >= 30 | 92.42 | 62.35 | 136.78 | transistors, `vco` | met |
| jitter, 10 kHz to 50 MHz (ps rms), divide by 32 / 33 | <= 1.5 (stretch 1.1) | 0.633 / 0.656 | 0.819 / 0.846 | 0.569 / 0.585 | model estimate, `model` (8dc9633) | met |
| power, locked at 3.3 GHz (mW) | <= 36 at tt | 14.67 | 12.51 | 16.10 | transistors, `loop` ten-cycle run | met |
| power of korclk_logic, locked (mW) | | 4.89 | | | routed netlist in OpenSTA with a gate-level activity, typical Liberty, `flow` | |
| ref_spur (dBc) | <= -42 | -58.00 | -59.72 | -54.53 | transistors, `spur` | met |
| static_phase_error, worst of 30 samples (ps) | <= 30 | 61.09 | 89.60 | 46.05 | transistors under mismatch, `spe` | pending |
| bandwidth, -3 dB (MHz), divide by 32 / 33 | 2 to 4.5 | 3.13 / 2.97 | 2.70 / 2.51 | 3.68 / 3.62 | model, `model` (8dc9633) | met |
| peaking (dB), divide by 32 / 33 | <= 1.5 | 0.40 / 0.50 | 0.48 / 0.68 | 0.36 / 0.45 | model, `model` (8dc9633) | met |
| divider_low (GHz) | <= 2.8 | <= 2.771 | <= 2.771 | <= 2.770 | transistors (prescaler23 and div2 extracted), `div` | met (bound: the chirp's end) |
| divider_high (GHz) | >= 3.6 | >= 3.637 | >= 3.637 | >= 3.636 | transistors (prescaler23 and div2 extracted), `div` | met (bound: the chirp's end) |
| monitor_count (counts), divide by 32 / 33 | <= 2 | 1 / 1 | 1 / 1 | 1 / 1 | model with the real logic (8dc9633) | met |
| monitor_flag (windows) | <= 1 | 0.625 | 0.625 | 0.625 | model with the real logic (8dc9633) | met |
| monitor_false_flags | 0 | 0 | 0 | 0 | model with the real logic (8dc9633) | met |
| settling (cycles), divide by 32 / 33 | <= 40 | 16 / 16 | 16 / 16 | 12 / 13 | settling run, VCO and divider fitted to the corner, the rest transistors, `loop` (8dc9633) | met |
| model_agreement (%), divide by 32 / 33 | <= 20 | 6.2 / 12.5 | 0.0 / 0.0 | 8.3 / 7.7 | model against that settling run, `loop` (8dc9633) | met |
| calibration_fail (errors) | 0 | 0 | | | logic bench | met |
| logic_bench (failures) | 0 | 0 | | | logic bench | met |
| setup_slack (ns), hold_slack (ns), flow_drc (violations) | >= 0, >= 0, 0 | 0.2954, 0.1124, 0 | | | routed logic, worst of OpenSTA at the Liberty corners ss 1.60 V 100 °C and ff 1.95 V -40 °C with 5 % derates, and the kit's KLayout DRC; `flow` | met |
| lock_time (us), stretch | <= 40 | 38.22 | 38.22 | 38.22 | model with the real logic (8dc9633) | met |

Row of `signoff/prescaler.toml` (the drawn prescaler23 and div2 on their extraction, with the rest
of the divider from its schematics):

| row | limit | tt | ss_hot | ff_cold | source | state |
|---|---|---|---|---|---|---|
| prescaler_range: highest input counted right from 2.8 GHz, divide by 33 (GHz) | >= 3.6 | >= 4.394 | 4.254 | >= 4.394 | transistors (extracted), `pre` | met |

Project rows:

| row | limit | tt | ss_hot | ff_cold | source | state |
|---|---|---|---|---|---|---|
| ten_cycle_loop (faults), divide by 32 / 33 | 0 | 0 / 0 | 0 / 0 | 0 / 0 | transistors, `loop` | met |
| warm_up_balance (warm-ups off balance), divide by 32 / 33 | 0 | 1 / 1 | 1 / 1 | 0 / 1 | transistors and settling run, `loop` | pending |
| detector_gap (ps), divide by 32 / 33 | <= 5 | 0.017 / 0.337 | 0.674 / 1.241 | 0.506 / 0.056 | settling run, `loop` | met |
| detector_edges, 10-90 % rise of refd against divd (% apart), divide by 32 / 33 | <= 20 | 1.01 / 0.88 | 0.93 / 0.98 | 1.03 / 1.12 | transistors, `loop` ten-cycle run | met |
| peaking_extreme (dB), divide by 32 / 33 | <= 1.5 | 0.76 / 0.76 | 0.96 / 1.00 | 0.57 / 0.64 | model at DR-1's four extremes, `model` (8dc9633) | met |
| model_agreement_converged (%), divide by 32 | <= 20 | | | 8.3 (model 11 cycles, fitted run 12 at both rulers) | model against the fitted run with its ruler refined until the count held, `converge` (8dc9633) | met |
| integral_sign (% of the gap closed) | >= 75 | 135.94 | | | transistors, `sign` | met |
| pump_skew, zero-charge skew (ps) | -1 to 1 | -0.522 | -0.650 | +0.530 | transistors, `pump` | met |
| detector_balance, distance from the pump's (ps) | <= 2 | 0.522 | 0.650 | 0.797 | transistors, `pump` | met |
| pump_filter_skew, zero-charge skew on the loop filter (ps) | -5 to 5 | -0.158 | -1.081 | +0.549 | transistors, `pump` | met |
| crossing rows: start-up (ns), swing (V), duty error (%), miscounts | 40, 0.8, 2, 0 | | 17.42, 0.939, 0.87, 0 | 10.85, 1.203, 0.73, 0 | transistors, `crossing` at ss, -40 C and ff, 125 C, 1.71 V | met |
| crossing rows: tuning range, band 0 low end / band 15 high end (GHz) | <= 3.17 / >= 3.33 | | 2.8634 / 3.4311 | 3.0647 / 3.5819 | transistors, `crossing` at ss, -40 C and ff, 125 C, 1.71 V | met |
| crossings with passives against the transistors: start-up (ns), swing (V), duty error (%), miscounts, range ends (GHz) | 40, 0.8, 2, 0, <= 3.17 / >= 3.33 | | ss, -40 C, res/cap low: 10.34, 1.334, 0.74, 0, 3.1558 / 3.6911 | ff, 125 C, 1.71 V, res/cap high: 22.36, 0.828, 0.73, 0, 2.7939 / 3.3227 | transistors, `crossing` in `signoff/crossings.toml` | high end at ff, 125 C open (pending) |

Every jitter figure is an estimate, because ngspice's devices are silent in transient.
`model/budget.py` combines .noise of the pump, filter and VCO with the VCO's impulse sensitivity
function (from charge kicks in one transient), the -150 dBc/Hz reference floor, and the modulator
and bang-bang terms, each shaped by the loop (`doc/plots/phase_noise_tt.png`). Divider and buffer
noise is not estimated. Bandwidth and peaking are measured at the locked loop's own detector noise
(0.761 to 0.986 ps, model bench on 8dc9633), with tones that leave 0.15 ps each at the
detector and a fit. The logic's power adds to the analog half's 14.67 mW at tt for about 19.6 mW in
all.

In the same run, warm-ups end off balance at 5 of the 6 loop runs. Four are the ten-cycle run's
transistor warm-ups, with 24 and 86 % early decisions at tt (divide by 32 and 33), 86 % at ss_hot
and 0 % at ff_cold (divide by 33), their mean phase error within 4 ps and their code still walking
in its 2^-4 gear. The fifth is the settling run's fitted warm-up at ss_hot, divide by 32 (95 % early,
-0.4 ps). Every run locks, and every ten-cycle run counts every divider period right and gives every
segment's charge and code step the right sign.

The model's Icp is the pump's charge slope as the loop settles, 505.5 / 475.2 uA at tt, 371.0 /
358.0 at ss_hot and 644.4 / 605.3 at ff_cold (divide by 32 / 33, `loop` on 8dc9633), against DC
currents of 453.1 / 425.6, 368.4 / 347.8 and 555.7 / 519.4 uA. The model then settles in 15 / 14,
16 / 16 and 11 / 12 cycles. At ff_cold, divide by 32, the fitted run settles in 12 cycles with
each of the three rulers: the loop bench's, the `converge` bench's second and its third (run alone
on a copy of 8dc9633). That count does not depend on the step. The whole transistor
loop there, with make lock's schedule (`KORCLK_FULL_LOOP=ff_cold signoff sim signoff/lock.toml loop
--corner ff_cold --at ndiv=32` on a copy of 8dc9633), settles in 11 cycles like the model, and its
detector gap of 5.527 ps is above the 5 ps that the row detector_gap holds the fitted run to.

### Design budgets

| figure | budget | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| Kvp at vmid near 3.2 GHz (MHz/V) | 100 +-15 % | 91.48 | 89.67 | 103.10 | `vco` |
| fine LSB (MHz) | 0.25 +-15 % | 0.2418 | 0.2309 | 0.2568 | `vco` |
| largest band step, any band (MHz) | <= 37 at 3.2 GHz | 38.07 | 38.83 | 36.84 | `vco` |
| fine bank monotonic | yes | yes | yes | yes | `vco` |
| tank swing (V differential peak) | >= 0.8 at ss_hot | 1.210 | 1.051 | 1.233 | `vco` |
| ckp / ckdiv duty (%) | 50 +-2 | 51.08 / 50.21 | 50.89 / 49.96 | 51.49 / 50.50 | `vco` |
| core / buffer power (mW) | <= 12 / <= 10 | 8.68 / 3.60 | 7.31 / 3.29 | 9.21 / 3.98 | `vco` |
| smallest retiming margin (ps) | >= 50 (DR-9) | 233.0 | 139.7 | 208.6 | `div` |
| divider power at 3.3 GHz (mW) | <= 3 | 0.544 | 0.498 | 0.595 | `div` |
| Icp*(R + Rmid), divide by 32 (V) | 4.5 +-10 % | 4.53 | 4.28 | 4.79 | `loop` |
| vctl ripple at the VCO frequency, divide by 32 / 33 (mV pk-pk) | - | 61.1 / 68.6 | 42.5 / 49.0 | 83.6 / 89.0 | `loop` |
| detector balance under mismatch, worst bracket edge (ps) | <= 10 | | 20.52 (ss_hot, sample 14, worst of the three corners) | | `spe` (pending) |

The largest band step is taken over all bands. At 3.2 GHz the step is 36.37 MHz at ss_hot
(`band_step_at_3g2_mhz` of the same run's `vco` bench).

### Run time

`make test` on a clean clone of 6acdf8b exited 0 with SIGNOFF OPEN, OPEN and PASS for the three
configurations. It took 103 minutes (6168 s) on this 8-core machine, while a whole transistor loop
run shared it for about its first hour. The table gives its time per bench as it printed them,
against each bench's budget. The runs include the faults' reruns of the model, pump and logic
benches. The crossing bench adds the two runs of `signoff/crossings.toml`, and pre is the bench of
`signoff/prescaler.toml`. The plan's budgets cover the other benches and add up to 178 minutes. The
pre, flow and converge budgets are the project's own, and they bring the sum to 241 minutes, above
the 180-minute aim. The slope deck of the model and loop benches took 83 CPU-seconds at tt.

| bench | runs | wall, summed (min) | longest run (min) | budget (min) | CPU (min) |
|---|---|---|---|---|---|
| loop | 6 | 273.7 | 47.9 | 65 | 209.7 |
| model | 12 | 70.4 | 7.8 | 30 | 63.3 |
| sign | 1 | 46.3 | 46.3 | 15 | 49.9 |
| converge | 1 | 28.7 | 28.7 | 35 | 34.5 |
| pump | 6 | 17.0 | 3.9 | 8 | 25.6 |
| spe | 90 | 32.0 | 0.6 | 20 | 25.1 |
| flow | 1 | 18.1 | 18.1 | 16 | 20.3 |
| div | 3 | 17.4 | 6.0 | 14 | 19.7 |
| vco | 3 | 15.7 | 5.6 | 12 | 16.6 |
| pre | 3 | 14.5 | 5.2 | 12 | 14.9 |
| spur | 3 | 13.0 | 4.6 | 8 | 12.2 |
| crossing | 4 | 6.4 | 3.1 | 5 | 7.4 |
| logic | 2 | 1.1 | 0.6 | 1 | 1.0 |
| all |  |  |  | 241 | 500.2 |

The CPU time is over the 180-minute aim and is listed in `signoff/pending` (ci_cpu_budget). The two
release-only faults are not in it. The same script on a clean clone of 4cc9411, with nothing else
running, took 61 minutes and 309.5 CPU-minutes, before the converge bench and the slope deck.

## Set-up and use

korclk needs these tools:

- `signoff`, the sign-off command installed on this machine
- ngspice 45 with XSPICE d_cosim
- Icarus Verilog
- Magic
- OpenROAD-flow-scripts under `$FLOW_HOME`, with Yosys, OpenROAD and KLayout
- Python 3 with numpy, matplotlib and KLayout's module
- the SKY130 PDK under `$PDK_ROOT`

Every make target checks these first. `pip install -r requirements.txt` installs the Python packages.
The layout plot is drawn with `$PYTHON_EXE layout/plot_layout.py doc/plots/prescaler_layout.png build/layout/prescaler23.gds build/layout/div2.gds`.

Only a last line of **SIGNOFF PASS** from each `signoff run` (`signoff/korclk.toml`,
`signoff/crossings.toml` and `signoff/prescaler.toml`) is signed off. SIGNOFF OPEN means that every
failing item is on the pending list, which is not a sign-off.

| target | what it runs |
|---|---|
| `make layout` | `build/layout/prescaler23.gds` and `build/layout/div2.gds` from the Magic scripts in `layout/`. `make test` and `make lock` build them first, because the benches simulate their extraction |
| `make test` | the layouts, the unit tests, the RTL benches, `signoff run signoff/korclk.toml`, then `signoff run signoff/crossings.toml` (the two crossings with passives against the transistors) and `signoff run signoff/prescaler.toml` (DRC, LVS and extraction of the drawn cells, the `pre` bench and the layout fault), then `signoff/pending` and the wall and CPU time per bench of the three runs. CI runs it through `.ci/run`. It fails when any run fails |
| `make lock` | the whole transistor loop at tt, divide by 32, then its ten-cycle run, and `doc/plots/lock_tt.png`. It prints every figure of the loop bench, the row verdicts and the minutes it took, draws the plot when the run printed `locked = 1`, and ends with signoff's status. It runs through `signoff/lock.toml`, which is `signoff/korclk.toml` with its time-outs doubled, because the whole run takes longer than the loop bench's 90 minutes. Its runs are given under Loop runs |
| `make flow` | korclk_logic through the flow into `build/flow` (`flow/run.sh`). The `flow` bench runs it, then OpenSTA at each corner and the kit's KLayout DRC. The flow's own `make lvs` fails as installed, so it is not run and the routed logic has no LVS |
| `make rtl-test` | the integral path's bench and the reset test in Icarus |
| `make unit-test` | the Python tests of every measurement |
| `make model-sweep` | the model's VCO table shifted -35 to +35 MHz in 1 MHz steps at both ratios |
| `make pre-sweep` | the `pre` bench at every corner with divide by 32 beside the row's divide by 33 |
| `make bias-start` | the bias block's start-up from a 20 ns supply ramp and from an en step at tt, ss_hot, ff_cold and the eight crossings, with the settled currents and the start-up device's current. It fails when a run fails or the bias does not start within 2 us. Its run on the tree of 80e654d took about 8 CPU-seconds |
| `make block-power` | each analog block's supply current on its own supply in lock at 3.2 and 3.3 GHz, at `CORNER` (tt by default), beside the loop bench's total. Its runs on the tree of a8bfbcf took about 4.5 CPU-minutes a corner |
| `python3 benches/area.py` | the area estimate of every analog block from the cell netlists, calibrated on the drawn prescaler23 |
| `signoff run signoff/korclk.toml --release` | the release run, which adds two planted faults to those of every run: inverted_detector_sense (the sign bench on a copy with the detector's inputs swapped, about 35 CPU-minutes at tt, divide by 32, as in the design review's case 2) and port_gating_removed (the model bench at every corner and ratio on a copy without the ref_lost gating of lock and mon_flag) |

## Loop runs

The `loop` bench (`model/run.py loop`) starts every run from the same deck's own state. A 42 ns open
pre-run gives the divider's phase, its frequency and the reference's delay from the pad to the
detector inputs, and the reference is placed so that the detector inputs meet the divider's edges.
A closed-loop warm-up in the same deck then acquires the integral code. Its integral path creeps at
Ki 2^-9 while the bias and the pump's replica loop settle, acquires at 2^-3 and halves Ki in steps
(to 2^-5 in the transistor deck and 2^-7 in the fitted one), and the code is averaged over the last
gear. The ten-cycle run's transistor warm-up stops at 2^-4 and is judged over 350 to 560 ns, because
it needs a balanced start more than a precise code. The whole transistor run of `make lock` goes on
from 2^-4 and halves Ki every 12 cycles down to 2^-8, as the sequencer's SHIFT state does, and is
judged over 920 to 1040 ns. A warm-up is accepted only when its code and divider
period have settled and, over that gear, 25 to 75 % of the detector's decisions are early and the
mean phase error is within 15 ps. The settling and ten-cycle runs continue the accepted warm-up's
deck in the tracking gear (Ki 2^-9, read from ki_trk's reset value), with the reference stepped
50 ps early for the settling run. A run counts as locked only when the code moves less than 0.1
LSB over the last 50 cycles, 25 to 75 % of the decisions are early, the settled phase error is
within 30 ps and the divider period equals the reference's. The phase error is read at the PFD's
and the detector's own inputs.

A transistor loop pair takes over 30 minutes at every corner, so CI uses the two runs that the
specification allows at every corner. In the settling run only the oscillator and the divider are
behavioural (`model/fitted_analog.spice`), fitted to that corner's transistors in the same command:
Kvp against vctl itself, the fine LSB, the frequency at vmid's idle level and the divider delay. The
bias, reference buffer, final drivers, PFD, pump, filter and detector are the transistor cells,
wired as in `cells/korclk_analog.spice`, and an ammeter between the pump and vctl reads the pump's
pulses. The deck's largest step is 50 ps, with time points forced every 5 ps within 100 ps of each
expected detector-input edge and every 20 ps over the pump's pulses to 1.5 ns after it. The real-number model is then run
from the same start on parameters from the same command's transistor runs (the open-loop table, R
and vmid's source resistance, Kvp and divider delay, with the model bench's detector, C2 and pump
slope decks), and model_error_pct compares its settling with this run's. The model's Icp is the
pump's charge slope as the loop settles: the PFD and pump drive the loop filter and the proportional
varactor with skews of one sign that shrink by 0.75 a cycle from 50 to 2 ps, then of the other sign,
and a line is fitted to the charge over the skews within 20 ps. The `converge` bench runs the
settling run at ff_cold, divide by 32, with the loop bench's ruler and a finer one side by side
(forced steps of 2.5 ps at the edges and 10 ps over the pulses, a 25 ps largest step), then with a
finer one still (5 ps over the pulses, a 12.5 ps largest step) if their counts differ. Once two
successive rulers give the same count, it holds the model against that count (row
model_agreement_converged). The ten-cycle transistor run starts its
warm-up from the open-loop count moved by the fitted warm-up's lock offset. It checks that every
divider period counts the ratio and that a reference moved 30 ps early or late for three cycles
gets pump charge and a code step of the right sign (row ten_cycle_loop). A warm-up off balance does
not stop the runs that continue it. It is counted in `warm_up_unbalanced` (row warm_up_balance),
over the settling run's warm-up and the ten-cycle run's.

`make lock` runs the whole transistor loop at tt, divide by 32, with an ammeter on the pump's output
in a copy of the analog top in its run folder. It then runs the ten-cycle run in a folder of its
own, so that every row of the loop bench has a figure. On a clean clone of 3b95cb6 (the 20 ps ruler
over the pump's pulses on 1962bbf, landed as 52cecd0), in a folder named LockRun5 while four helper
runs shared the machine, the loop locked after 87 minutes. It settled in 13 cycles to a settled
error of 0.137 ps, with a code drift of 0.0195 LSB, 58 % early decisions, a detector gap of 1.638 ps
and no ten-cycle fault. It drew 14.64 mW, and the model was 15.4 % apart (15 cycles against 13). Its
status was 1 because the ten-cycle run's own warm-up ended 24 % early (warm_up_balance, pending).
`doc/plots/lock_tt.png` is drawn from that run. On a clean clone of a4600d7, with the
gear-down to 2^-8 and the drawn divider, in a folder named LockRun3 and with one CI run sharing the
machine, the loop locked after 92 minutes. It settled in 13 cycles to a settled error of 0.054 ps,
with a code drift of 0.027 LSB, 64 % early decisions, a detector gap of 1.710 ps and no ten-cycle
fault. It drew 14.64 mW, and the model was 15.4 % apart. Its status was 1 because the ten-cycle
run's own warm-up ended 24 % early (warm_up_balance, pending), while the whole run's warm-up was
balanced. Before those two changes, the last run that reached its verdict was on a clean clone of
f37c828. It ended with status 0 after 83 minutes, while two signoff runs shared the machine. It
settled in 13 cycles to a settled error of -0.088 ps, with a code drift of 0.023 LSB, 56 % early
decisions, a detector gap of 1.881 ps, no ten-cycle fault and no warm-up off balance. It drew 14.36
mW, and the model was 15.4 % apart (15 cycles).

`loop.detector_gap_ps` is each pump pulse's charge above the current between pulses, over the last
49 cycles of the settling run, divided by Icp. The loop settles where the detector balances, so the
gap is the phase at which the pump would balance against it. In the fitted settling run at tt,
divide by 33, the equal final drivers brought the pump's mean output in lock from -2.6 uA to about
-0.5 uA (`signoff sim signoff/korclk.toml loop --corner tt --at ndiv=33`). The dummy switches on the
pump's output then took away the remaining -13 ps of Icp, which the pump bench's deck showed when run
in ngspice outside signoff at tt with out on the loop filter (`doc/failures.md`, section Loop runs).
In the clean-clone run of 2ce2061 (the tree recovered as 06377da), the fitted warm-ups' lock codes
lay within a quarter LSB of the open-loop count.

## Design notes

- **Detector.** The detector is a symmetric arbiter. Each input clocks its own half of a StrongARM
  latch, and the first rising edge wins, so the balance point does not depend on the latch delay.
- **Detector inputs.** ref and div each reach the PFD and the detector through one `det_driver`
  (two inverters, 3/1.5 um output) with an equal 10 fF route. The kit flip-flops' clock-to-Q grows
  with input slew, and the arbiter's does not grow in the same way. The pump, spe, spur,
  div and model benches drive the detectors through the same cells.
- **VCO core.** Both cross-coupled pairs are low-Vt. With regular-Vt pairs the stack took 1.69 of
  the 1.71 V in the `vco` bench at ss, -40 C, and the core did not oscillate (`doc/crossings.md`,
  section VCO and buffer).
- **Logic.** Lock is declared when the divider count accumulated since the gear shift is within 1 of
  its target over two windows or more, and held while it stays within 2, so a slipping loop never
  stays locked. A reference whose heartbeats keep arriving with gaps of 12 divider cycles or more is
  marked slow and ends in CAL_FAIL. A missing reference sets ref_lost.
- **Pump.** Both currents are steered by identical low-Vt NMOS switches (nine instances of the
  replica's device each), driven by make-before-break NAND pairs from the PFD's kit flip-flops. The
  down driver is 0.912 of the up driver, because out is the up switch's source but the down switch's
  drain. Both switches on out are NMOS, so their gate edges kick out the same way. A 15 um dummy on
  out for each switch, driven by its own inverter of up or dn, takes the kick back. It moved the
  zero-charge skew on the loop filter from +14.4 ps to -0.16 ps (row pump_filter_skew, `signoff sim
  signoff/korclk.toml pump --corner tt` before and after the change).
- **Fine bank.** Every unit is an inversion-mode NMOS varactor driven by its own two-inverter buffer
  on vdda. The loop runs merge the units whose bits hold still into one device group with m on the
  kit devices, which is exact for a nominal run.
- **Model.** The real-number model runs in Icarus, not Verilator, so that the logic bench, the reset test and
  the model share one simulator.
