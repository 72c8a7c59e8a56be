# korclk

korclk is a 3.2/3.3 GHz hybrid LC PLL in SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 125 °C). It is the
transmit clock IP of a serial link running 6.4 and 6.6 Gb/s half-rate, with a built-in frequency and
lock monitor. A 100 MHz reference divided by 32 or 33 gives 3.200 or 3.300 GHz.

A tri-state PFD and a current-steering charge pump drive a resistor to mid-rail with a ripple
capacitor, which tunes a varactor and forms the proportional path. A sense-amplifier bang-bang
detector feeds the digital integral path, an accumulator with a first-order delta-sigma modulator on
a 255-unit thermometer fine bank. A 4-bit MIM band bank sets the range of a complementary
cross-coupled LC oscillator. The divider is a TSPC 2/3 prescaler whose PMOS header takes its first
flip-flop off the supply in divide-by-2, four TSPC divide-by-2 stages and cascade retiming. The logic
(sequencer, band search, integral path, lock detection, watchdog, monitor and APB registers) runs at
50 MHz, the reference halved. The analog blocks are transistor-level SPICE on the PDK's devices and
the logic is synthesisable SystemVerilog.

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
| `cells/` | one leaf block a file (bias, coil, vco_core, varactor_prop, band_bank, fine_bank, vco_buf, prescaler23, div2, mc_logic, retime, pfd, cp, lf_prop, bbpd); levels above: vco, divider, korclk_analog; generators of fine_bank and korclk_analog |
| `rtl/` | korclk_logic and its modules (clkgen, seq, band_search, integral, lock_detect, watchdog, freq_count, monitor, regs) |
| `tb/` | the integral path's bench, the reset test and the logic bench |
| `model/` | real-number models of the analog half (`*_rn.sv`), their testbench and runner (`rnm.py`), block measurement (`measure.py`), noise budget (`budget.py`), loop runs (`run.py`), the RTL inside ngspice (`cosim.py`) |
| `benches/` | VCO, divider, pump, spur and static phase error benches |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of every measurement, their inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | design review, failures, crossings and plots |

## Results

Figures from `.ci/run` on a clean clone of this work (2026-12-22), which runs `make test`, unless a row names another run. Corners: tt is 1.8 V and 27 °C; ss_hot is
1.71 V, 125 °C with resistors and capacitors high; ff_cold is 1.89 V, -40 °C with them low. The
source column says whether a figure comes from transistors (schematic with estimated wire loads),
the real-number model or a model estimate. Pending means listed in `signoff/pending` with its reason.

### Rows of the specification

| row | limit | tt | ss_hot | ff_cold | source | state |
|---|---|---|---|---|---|---|
| range_low: coverage low (GHz) | <= 3.17 | 2.9925 | 2.8369 | 3.1530 | transistors, `vco` | met |
| range_high: coverage high (GHz) | >= 3.33 | 3.5316 | 3.3704 | 3.6973 | transistors, `vco` | met |
| band_overlap (% of a step) | >= 30 | 98.12 | 71.13 | 138.15 | transistors, `vco` | met |
| jitter, 10 kHz to 50 MHz (ps rms), divide by 32 / 33 | <= 1.5 (stretch 1.1) | 0.675 / 0.698 | 0.873 / 0.903 | 0.583 / 0.600 | model estimate, `model` | met |
| power, locked at 3.3 GHz (mW) | <= 36 at tt | 11.86 | 10.21 | 13.13 | transistors, `loop` ten-cycle run | met |
| ref_spur (dBc) | <= -42 | -54.44 | -56.26 | -51.69 | transistors, `spur` | met |
| static_phase_error, worst of 30 samples (ps) | <= 30 | 56.01 | 87.23 | 42.10 | transistors under mismatch, `spe` | pending |
| bandwidth, -3 dB (MHz), divide by 32 / 33 | 2 to 4.5 | 2.79 / 2.71 | 2.96 / 2.79 | 3.01 / 2.84 | model, `model` | met |
| peaking (dB), divide by 32 / 33 | <= 1.5 | 0.30 / 0.38 | 0.35 / 0.38 | 0.38 / 0.39 | model, `model` | met |
| divider_low (GHz) | <= 2.8 | <= 2.771 | <= 2.771 | <= 2.762 | transistors (schematic), `div` | met (bound: the chirp's end) |
| divider_high (GHz) | >= 3.6 | >= 3.637 | >= 3.638 | >= 3.645 | transistors (schematic), `div` | met (bound: the chirp's end) |
| monitor_count (counts) | <= 2 | 0 / 0 | 0 / 0 | 1 / 1 | model with the real logic | met |
| monitor_flag (windows) | <= 1 | 0.625 | 0.625 | 0.625 | model with the real logic | met |
| monitor_false_flags | 0 | 0 | 0 | 0 | model with the real logic | met |
| settling (cycles), divide by 32 / 33 | <= 40 | 15 / 76 | 52 / 51 | 132 / 17 | settling run, VCO and divider fitted to the corner, the rest transistors, `loop` | pending |
| model_agreement (%), divide by 32 / 33 | <= 20 | 6.7 / 77.6 | 75.0 / 64.7 | 89.4 / 11.8 | model against that settling run, `loop` | pending |
| calibration_fail (errors) | 0 | 0 | | | logic bench | met |
| logic_bench (failures) | 0 | 0 | | | logic bench | met |
| setup_slack, hold_slack, flow_drc | see limits | - | | | OpenROAD flow, not built | pending |
| lock_time (us), stretch | <= 40 | 37.34 | 37.34 | 37.34 | model with the real logic | met |

Project rows:

| row | limit | tt | ss_hot | ff_cold | source | state |
|---|---|---|---|---|---|---|
| ten_cycle_loop (faults), divide by 32 / 33 | 0 | 1 / 0 | 1 / 1 | 0 / 0 | transistors, `loop` | pending |
| integral_sign (% of the gap closed) | >= 75 | 96.88 | | | transistors, `sign` | met |
| pump_skew, zero-charge skew (ps) | -1 to 1 | +0.038 | -0.122 | +0.889 | transistors, `pump` | met |
| detector_balance, distance from the pump's (ps) | <= 2 | 0.298 | 0.136 | 1.162 | transistors, `pump` | met |

Every jitter figure is an estimate. ngspice's devices are silent in transient, so `model/budget.py`
combines .noise of the pump, filter and VCO with the VCO's impulse sensitivity function (from charge
kicks in one transient), the -150 dBc/Hz reference floor, and the modulator and bang-bang terms, each
shaped by the loop (`doc/plots/phase_noise_tt.png`). Divider and buffer noise is not estimated.

The transistor warm-up's own test checks the code and the divider period but not the phase error.
At ss_hot it passes at +156 and +109 ps (divide by 32 and 33), and at tt, divide by 32, with every
decision early and the code still falling, so one segment of the ten-cycle run gets a code step of
the wrong sign. In the settling run the error falls from 50 ps to about 10 ps in 10 to 30 cycles
and then drifts by 5 to 10 ps over 50 to 100 cycles while the integral path walks off its preset,
which the 5 ps band counts as settling. The model has no such drift, so model_error_pct is met only
at tt, divide by 32, and ff_cold, divide by 33. The whole transistor loop (`make lock`, run with R at
10 kOhm and not repeated since) at tt, divide by 32, settled in 11 cycles with a settled error of
1.4 ps but failed the locked test (code drift 0.19 LSB, every decision early). The spur bench
measures its own Kvp after a 10 ns warm-up (85.98 MHz/V at tt against 99.66 settled in the VCO
bench); with the settled value the tt spur would read about 1.3 dB higher, still met.

### Design budgets

| figure | budget | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| Kvp at vmid near 3.2 GHz (MHz/V) | 100 +-15 % | 99.66 | 105.00 | 102.55 | `vco` |
| fine LSB (MHz) | 0.25 +-15 % | 0.2423 | 0.2355 | 0.2575 | `vco` |
| fine range over the largest band step | >= 1.3 | 1.95 | 1.69 | 2.35 | `vco` |
| band step at 3.2 GHz (MHz) | <= 37 | 30.33 | 35.22 | 26.58 | `vco` |
| fine bank monotonic | yes | yes | yes | yes | `vco` |
| tank swing (V differential peak) | >= 0.8 at ss_hot | 1.179 | 1.063 | 1.220 | `vco` |
| ckp duty (%) | 50 +-2 | 50.50 | 50.43 | 49.01 | `vco` |
| core / buffer power (mW) | <= 12 / <= 10 | 6.97 / 2.61 | 6.18 / 2.18 | 7.35 / 2.98 | `vco` |
| smallest retiming margin (ps) | >= 50 (DR-9) | 237.8 | 149.6 | 205.9 | `div` |
| divider power at 3.3 GHz (mW) | <= 3 | 0.449 | 0.411 | 0.489 | `div` |
| Icp*(R + Rmid), divide by 32 (V) | 4.5 +-10 % | 4.53 | 4.29 | 4.78 | `loop` |
| vctl ripple at the VCO frequency, divide by 32 / 33 (mV pk-pk) | - | 83.7 / 88.1 | 58.7 / 60.5 | 102.1 / 111.1 | `loop` |
| detector balance under mismatch, worst bracket edge (ps) | <= 10 | 7.7 | 10.5 | 5.5 | `spe` (pending) |

### Run time

`make test` on a clean clone took 46 minutes (2762 s) on this 8-core machine, for the version before
the last one, which differs from it in documents, the pending list and printed lines only. Its time
per bench, as it printed them (runs include the faults' reruns of the model, pump and logic
benches):

| bench | runs | wall, summed (min) | longest run (min) | CPU (min) |
|---|---|---|---|---|
| loop | 6 | 112.8 | 24.5 | 107.9 |
| model | 12 | 34.4 | 3.9 | 35.8 |
| sign | 1 | 27.1 | 27.1 | 27.0 |
| spe | 90 | 20.9 | 0.4 | 19.9 |
| div | 3 | 10.4 | 3.6 | 14.9 |
| vco | 3 | 10.4 | 3.6 | 12.9 |
| pump | 6 | 10.8 | 1.9 | 10.8 |
| spur | 3 | 8.4 | 2.9 | 9.6 |
| logic | 2 | 0.7 | 0.3 | 0.7 |
| all | | | | 239.4 |

The run ended SIGNOFF OPEN. The CPU time is over the 180-minute aim that lets a 2-core machine
finish within CI's 120 minutes, and is listed in `signoff/pending` (ci_cpu_budget). Most of the
loop bench's 18 CPU-minutes a run go to the transistor warm-up and ten-cycle run (about 9.5
minutes) and the settling run (about 4.3 minutes).

## Set-up and use

korclk needs `signoff`, the sign-off command installed on this machine, ngspice 45 with XSPICE
d_cosim, Icarus Verilog, Python 3 with numpy and matplotlib, and the SKY130 PDK under `$PDK_ROOT`.
Every make target checks these first, and `pip install -r requirements.txt` installs the Python
packages. Only a last line of **SIGNOFF PASS** from `signoff run` is signed off. SIGNOFF OPEN means
that every failing item is on the pending list, which is not a sign-off.

| target | what it runs |
|---|---|
| `make test` | the unit tests, the RTL benches, `signoff run signoff/korclk.toml`, then `signoff/pending` and the wall and CPU time per bench (CI runs it through `.ci/run`) |
| `make lock` | the whole transistor loop at tt, divide by 32 (about 36 minutes), and `doc/plots/lock_tt.png` |
| `make rtl-test` | the integral path's bench and the reset test in Icarus |
| `make unit-test` | the Python tests of every measurement |
| `make model-sweep` | the model's VCO table shifted -35 to +35 MHz in 1 MHz steps at both ratios (DR-4) |

## Loop runs

The `loop` bench (`model/run.py loop`) starts every run from the same deck's own state. A 42 ns open
pre-run gives the divider's phase and frequency, the reference is placed on that phase, and a
closed-loop warm-up acquires the integral code (Ki 2^0, then 2^-3) and averages it over 280 to 360
ns. Where the divider's start-up counts one VCO cycle otherwise than in the
pre-run and the warm-up fails, the warm-up runs again on its own start-up phase. The averaged code
is the preset. A run counts as locked only when the code moves less than 0.1 LSB over
the last 50 cycles, 25 to 75 % of the decisions are early, the settled phase error is within 30 ps
and the divider period equals the reference's. An unlocked run exits non-zero.

A transistor loop pair takes over 30 minutes at every corner, so CI uses the two runs that the
specification allows at every corner. In the settling run only the oscillator and the divider are
behavioural (`model/fitted_analog.spice`), fitted to that corner's transistors in the same command:
Kvp against vctl itself, the fine LSB, the frequency at vmid's idle level and the divider delay. The
bias, reference buffer, PFD, pump, filter and detector are the transistor cells, wired as in
`cells/korclk_analog.spice`. The divider's output reaches the PFD and the detector through two kit
inverters a side, the bias drives the VCO tail's diode, and the proportional varactor loads vctl
with its gates held at the tank's measured common mode. The pre-run of this deck reads only the
divider's phase, because the preset sets its frequency. Its warm-up halves Ki from 2^0 to 2^-5
(from 280, 440, 600, 760 and 920 ns) and averages the code over 1000 to 1200 ns, because the
pump's offset puts the lock code about 10 LSB above the preset. The real-number model is then run
from the same start on parameters from the same command's transistor runs (the open-loop table,
pump gain, Kvp and divider delay, with the model bench's detector and C2 decks), and
model_error_pct compares its settling with this run's. A ten-cycle transistor run, which continues
the warm-up's deck in the tracking gear, checks that every divider period counts the ratio and that
a reference moved 30 ps early or late for three cycles gets pump charge and a code step of the right
sign (row ten_cycle_loop). `make lock` runs the whole transistor loop at tt.

vctl carries 59 to 111 mV peak to peak of ripple at the VCO frequency (84 and 88 mV at tt), coupled
through the proportional varactor. The lock plot therefore shows each reference cycle's mean of
vctl. At the end of the warm-up the pump's mean output is -2.6 to -3.4 uA at tt and ff_cold, as
much charge as -60 to -69 ps of phase error, which the integral path takes up with a code about
10 LSB above the open-loop count. The ripple does not explain it: in the pump bench (out held at vmid, zero skew), a 40 mV,
3.2 GHz ripple on out moves the mean output by +0.5 uA (the pump bench's deck at tt with a sine on its out source, run by hand). Its cause is open (`signoff/pending`,
pump_lock_offset).

## Design notes

- **Detector.** The detector is a symmetric arbiter. Each input clocks its own half of a StrongARM
  latch, and the first rising edge wins, so the balance point does not depend on the latch delay.
- **Pump.** Both currents are steered by identical low-Vt NMOS switches (nine instances of the
  replica's device each), driven by make-before-break NAND pairs from the PFD's kit flip-flops. The
  down driver is 0.93 of the up driver, because out is the up switch's source but the down switch's
  drain.
- **Fine bank.** Every unit is an inversion-mode NMOS varactor driven by its own two-inverter buffer
  on vdda. The loop runs merge the units whose bits hold still into one device group with m on the
  kit devices, which is exact for a nominal run.
- **Model.** The real-number model runs in Icarus, not Verilator, so that the logic bench, the reset test and
  the model share one simulator.
