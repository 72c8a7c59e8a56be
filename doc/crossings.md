# Crossings of the specification's ranges

The sign-off corners pair the slow process with heat and the fast process with cold. The
specification's ranges also allow the crossings, slow and cold and fast and hot at low supply, with
the resistors and capacitors at either extreme. Each block's shortest bench was run once at these
crossings, outside CI. A crossing at which a block stopped working was mended and is kept as a row
(see the crossing bench below).

## Running a bench at a crossing

The VCO, divider and crossing benches were run through signoff on a copy of `signoff/korclk.toml`
kept outside the tree, with a `name` of its own and these corners added. signoff accepts such a copy
when it is run from the project root, writes each corner's header in its own form (including the
mixed res/cap sections of the kit) and starts ngspice with its own start-up file, which sets
`ngbehavior=hsa`.

| corner | process | vdd (V) | temp (C) | res | cap |
|---|---|---|---|---|---|
| ss_cold_hh | ss | 1.71 | -40 | high | high |
| ss_cold_hl | ss | 1.71 | -40 | high | low |
| ss_cold_lh | ss | 1.71 | -40 | low | high |
| ss_cold_ll | ss | 1.71 | -40 | low | low |
| ff_hot_hh | ff | 1.71 | 125 | high | high |
| ff_hot_hl | ff | 1.71 | 125 | high | low |
| ff_hot_lh | ff | 1.71 | 125 | low | high |
| ff_hot_ll | ff | 1.71 | 125 | low | low |

Command, from the project root, with the copy at COPY.toml:

    signoff sim COPY.toml vco -j 1 --corner ss_cold_hh,ss_cold_hl,ss_cold_lh,ss_cold_ll,ff_hot_hh,ff_hot_hl,ff_hot_lh,ff_hot_ll --out DIR
    signoff sim COPY.toml div -j 1 --corner ... --out DIR

Each corner's header and log are left in DIR/spec/BENCH/CORNER. The sign-off corners were rerun with
`signoff sim signoff/korclk.toml vco --corner tt,ss_hot,ff_cold` (likewise div) after each change.

## VCO and buffer

Before the changes below, the core did not oscillate at any slow, cold crossing. At ss, 1.71 V,
-40 C its operating point put 0.91 V across the PMOS pair and 0.78 V across the NMOS pair, which left
the tail 15 mV and 0.34 mA (40 x ib would be 2.7 mA). The bench's 1 pC kick rang down within 10 ns,
so the VCO bench stopped at its duty-cycle measurement. At fast and hot, every duty cycle was above
52 %, and Kvp was above 115 MHz/V with the resistors high.

| corner | process | temp (C) | res/cap | cover low (GHz) | cover high (GHz) | overlap (%) | Kvp (MHz/V) | fine LSB (MHz) | swing (V) | duty ckp (%) | duty ckdiv (%) | core (mW) | buffer (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hh | ss | -40 | high/high | did not oscillate | | | | | | | | | | 185 |
| ss_cold_hl | ss | -40 | high/low | did not oscillate | | | | | | | | | | 183 |
| ss_cold_lh | ss | -40 | low/high | did not oscillate | | | | | | | | | | 186 |
| ss_cold_ll | ss | -40 | low/low | did not oscillate | | | | | | | | | | 190 |
| ff_hot_hh | ff | 125 | high/high | 2.8252 | 3.3659 | 79.10 | 120.32 | 0.2567 | 1.028 | 52.39 | 52.26 | 6.244 | 2.671 | 219 |
| ff_hot_hl | ff | 125 | high/low | 3.1160 | 3.6494 | 138.88 | 123.65 | 0.2543 | 0.984 | 52.26 | 52.20 | 6.245 | 2.631 | 217 |
| ff_hot_lh | ff | 125 | low/high | 2.8206 | 3.3548 | 70.75 | 101.55 | 0.2443 | 1.261 | 52.84 | 52.50 | 8.401 | 2.712 | 216 |
| ff_hot_ll | ff | 125 | low/low | 3.1079 | 3.6375 | 127.78 | 103.63 | 0.2428 | 1.227 | 52.79 | 52.48 | 8.481 | 2.672 | 231 |

The core was mended with low-Vt pairs (PMOS 160 um at 0.35 um, NMOS 48 um at 0.15 um) and a tail of
50 x ib. The buffer's first stage was made three times wider, so that it reaches the rails at ss,
1.71 V, -40 C, and its output and divider-drive ratios were set for the new spread. The fixed tank
capacitor, the band unit and the proportional varactor were resized to hold the frequency plan and
Kvp at the sign-off corners. The reasons are beside each device in the cells. After these changes:

| corner | process | temp (C) | res/cap | cover low (GHz) | cover high (GHz) | overlap (%) | Kvp (MHz/V) | fine LSB (MHz) | swing (V) | duty ckp (%) | duty ckdiv (%) | core (mW) | buffer (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 27 | typical | 2.9600 | 3.4917 | 92.37 | 91.60 | 0.2418 | 1.210 | 51.10 | 50.27 | 8.684 | 3.409 | 220 |
| ss_hot | ss | 125 | high/high | 2.8176 | 3.3493 | 62.37 | 89.64 | 0.2309 | 1.050 | 50.92 | 50.12 | 7.309 | 3.119 | 211 |
| ff_cold | ff | -40 | low/low | 3.1037 | 3.6363 | 136.82 | 103.24 | 0.2569 | 1.233 | 51.48 | 51.74 | 9.210 | 3.775 | 217 |
| ss_cold_hh | ss | -40 | high/high | 2.8631 | 3.4252 | 60.38 | 68.59 | 0.2285 | 1.006 | 49.83 | 49.06 | 5.606 | 2.787 | 232 |
| ss_cold_hl | ss | -40 | high/low | 3.1695 | 3.7134 | 111.40 | 66.07 | 0.2309 | 0.971 | 49.58 | 48.80 | 5.591 | 2.737 | 229 |
| ss_cold_lh (a) | ss | -40 | low/high | 2.8565 | 3.4023 | 45.07 | 64.47 | 0.2101 | 1.270 | 49.99 | 49.31 | 7.694 | 2.895 | 470 |
| ss_cold_ll (b) | ss | -40 | low/low | 3.1629 | 3.6899 | 92.09 | 63.64 | 0.2094 | 1.241 | 50.05 | 49.35 | 7.726 | 2.874 | 328 |
| ff_hot_hh | ff | 125 | high/high | 2.7937 | 3.3230 | 74.45 | 111.13 | 0.2520 | 0.969 | 50.65 | 50.22 | 7.797 | 3.521 | 208 |
| ff_hot_hl | ff | 125 | high/low | 3.0723 | 3.5908 | 131.68 | 114.17 | 0.2512 | 0.923 | 50.56 | 50.14 | 7.812 | 3.535 | 222 |
| ff_hot_lh | ff | 125 | low/high | 2.7884 | 3.3136 | 64.57 | 92.57 | 0.2394 | 1.199 | 50.74 | 50.30 | 10.117 | 3.460 | 222 |
| ff_hot_ll | ff | 125 | low/low | 3.0645 | 3.5818 | 119.76 | 93.96 | 0.2388 | 1.164 | 50.71 | 50.26 | 10.234 | 3.459 | 226 |

(a) The bench stopped on its fine-bank monotonicity check, after printing these figures. (b) Run
before the bench set the bias's nodes (below); band 0 oscillated there.

The swing is taken in the band that holds 3.2 GHz, and the duty cycles are those of that run. The
VCO bench sets the bias's nodes with `.nodeset`, because at ss and -40 C the operating point can
otherwise leave the bias in its zero-current state, which makes band 0 ring down (ss_cold_hh before
the nodeset: overlap -2.60 %).

The following are still missed at the crossings:

- Coverage: the high end is 3.3230 GHz at ff_hot_hh and 3.3136 GHz at ff_hot_lh, against 3.33
  (3.3659 and 3.3548 before). The low end is 3.1695 GHz at ss_cold_hl and 3.1629 at ss_cold_ll,
  within 8 MHz of 3.17. The band centres spread by about 380 MHz over the crossings, while the 16
  bands span about 530 MHz at the 37 MHz step budget, so a shift of the plan moves the miss from one
  end to the other.
- Kvp: 63 to 69 MHz/V at every slow, cold crossing, against 85. The varactors (gate on the tank,
  channel on vctl) sit in depletion there, because the tank's common mode (0.96 to 1.01 V) is only
  0.1 to 0.15 V above vctl and the low-Vt threshold rises at -40 C.
- Fine LSB: 0.2094 MHz at ss_cold_ll and 0.2101 at ss_cold_lh, against 0.2125, for the same reason.
- The fine bank's monotonicity check failed at ss_cold_lh between codes 253 and 255 (3.251046,
  3.249676 and 3.249434 GHz). It was not run down.

## Start-up

`benches/crossing.py` starts the core from a 0.1 fC kick, about the tank's thermal noise, with the
bias at its operating point. It runs band 0 at divide by 33, band 8 at 32 and band 15 at 32, each
for 70 ns, and prints the slowest time to 90 % of the settled swing, the swing in band 8, the worst
distance of a duty cycle from 50 % in bands 8 and 15, and the divider periods after the start-up
that miss the ratio. Band 0 lies below 3 GHz at every corner, so its duty cycle is printed but not
judged.

| crossing | start-up band 0 / 8 / 15 (ns) | swing band 0 / 8 / 15 (V) | duty error (%) | divider periods counted, miscounts | CPU (s) |
|---|---|---|---|---|---|
| slow, cold (ss_hot at -40 C: ss_cold_hh) | 17.42 / 11.84 / 7.74 | 0.739 / 0.938 / 1.171 | 1.08 | 14, 0 | 63 |
| fast, hot (ff_cold at 125 C, 1.71 V: ff_hot_ll) | 10.85 / 8.30 / 5.90 | 1.086 / 1.203 / 1.353 | 0.70 | 15, 0 | 56 |

Its rows run in CI at the two crossings that the mending was for, made from the extreme corners
with signoff's `at` (ss_hot at -40 C, and ff_cold at 125 C and 1.71 V), so that no [[corner]] is
added and the locked rows do not run there. The two runs take about 2 CPU-minutes.

The bias starts on its own. From a 20 ns supply ramp, the bias alone (with the VCO's diode load)
reached its running state after these times, taken where the voltage across its resistor passes
30 mV:

| corner | tt | ss_hot | ff_cold | ss_cold_hh | ss_cold_ll | ff_hot_hh |
|---|---|---|---|---|---|---|
| bias start-up (us) | 0.17 | 0.09 | 0.26 | 1.97 | 1.93 | 0.06 |

At ss, -40 C the start-up device conducts only while vgp - vgn exceeds its threshold. The stuck state
holds vgp - vgn near 0.1 to 0.5 V there, so the bias leaves it only by leakage, in about 2 us. The
start-up was not changed.

## Divider

The divider bench drives the buffer from its tank stand-in (0.8 V differential behind 115 ohm), so
its runs at the crossings include the buffer as changed above.

| corner | process | temp (C) | res/cap | f_low (GHz) | f_high (GHz) | retime margin (ps) | power at 3.3 GHz (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | tt | 27 | typical | 2.770 | 3.637 | 237.7 | 0.452 | 263 |
| ss_hot | ss | 125 | high/high | 2.771 | 3.637 | 150.6 | 0.416 | 254 |
| ff_cold | ff | -40 | low/low | 2.762 | 3.645 | 205.6 | 0.492 | 300 |
| ss_cold_hh | ss | -40 | high/high | 2.771 | 3.636 | 125.3 | 0.386 | 257 |
| ss_cold_hl | ss | -40 | high/low | 2.771 | 3.636 | 125.3 | 0.386 | 258 |
| ss_cold_lh | ss | -40 | low/high | 2.771 | 3.636 | 125.3 | 0.386 | 253 |
| ss_cold_ll | ss | -40 | low/low | 2.771 | 3.636 | 125.2 | 0.386 | 268 |
| ff_hot_hh | ff | 125 | high/high | 2.770 | 3.636 | 243.7 | 0.427 | 256 |
| ff_hot_hl | ff | 125 | high/low | 2.770 | 3.636 | 243.7 | 0.427 | 255 |
| ff_hot_lh | ff | 125 | low/high | 2.770 | 3.636 | 243.7 | 0.427 | 258 |
| ff_hot_ll | ff | 125 | low/low | 2.770 | 3.636 | 243.7 | 0.427 | 254 |

At every crossing both ratios count over the whole chirp, so f_low and f_high are the chirp's ends,
bounds rather than the edges of the range. The smallest retiming margin is 125 ps, at the slow, cold
crossings, against the 50 ps of DR-9. Nothing in the divider needed mending.

## Crossing bench in CI

`benches/crossing.py` holds the two crossings that needed mending, slow and cold and fast and hot,
as rows on start-up time (at most 40 ns), band-8 swing (at least 0.8 V), duty error (at most 2 %)
and miscounted divider periods (none). The rows take ss_hot with `at = {temp = -40}` and ff_cold with
`at = {temp = 125, vdd = 1.71}`, which gives ss_cold_hh and ff_hot_ll of the table above.
`signoff help spec` documents `at` for temp and vdd, and a row with `corners` runs at those corners
alone. A [[corner]] in the configuration has no key that keeps it to the project's rows, and every
locked row without `corners` would run there.

The bench also prints the two ends of the tuning range at vctl = vdd/2: band 0 with every fine
unit off (`band_low_ghz`, against the 3.17 GHz of range_low) and band 15 with every unit on
(`band_high_ghz`, against the 3.33 GHz of range_high), each from the last 8 ns of its run with the
trapezoidal frequency correction of the VCO bench. They are rows at both crossings.

### The crossings with passives against the transistors (R-29)

A row's `at` changes temperature and supply but not the resistor and capacitor models, so the two
crossings whose passives lie against the transistors are the corners of a second configuration,
`signoff/crossings.toml`: ss_cold_rclow (ss, 1.71 V, -40 C, resistors and capacitors low) and
ff_hot_rchigh (ff, 1.71 V, 125 C, resistors and capacitors high), with the crossing bench and its
six rows alone. With the three sign-off corners that makes five corners. `make test` runs it after
the main configuration.

At ss_cold_rclow the bench first stopped at its 5 minutes: the whole deck's operating point failed
gmin and source stepping under signoff's start-up file (`ngbehavior=hsa`; without it true gmin
stepping converged), and ngspice's transient operating point then ran its 10 us at the deck's 6 ps
largest step. The bias's two loops each have a zero-current state; the bias with the filter alone
converges at once, so the bench now runs that operating point first and sets the whole deck's
nodeset from its five inner nodes (`crossing_bias.sp`). The figures at the other four crossing
runs were unchanged by it.

`signoff sim signoff/crossings.toml crossing --corner ss_cold_rclow,ff_hot_rchigh -j 2` and
`signoff sim signoff/korclk.toml crossing --corner ss_hot,ff_cold -j 2` (the rows' own
temperatures and supply), on the tree of this change:

| crossing | start-up (ns) | swing band 8 (V) | duty error (%) | miscounts | band 0 low end (GHz) | band 15 high end (GHz) |
|---|---|---|---|---|---|---|
| ss, -40 C, res/cap high (ss_hot at -40 C) | 17.42 | 0.938 | 1.08 | 0 | 2.8634 | 3.4311 |
| ff, 125 C, 1.71 V, res/cap low (ff_cold at 125 C, 1.71 V) | 10.85 | 1.203 | 0.70 | 0 | 3.0646 | 3.5817 |
| ss, -40 C, res/cap low (ss_cold_rclow) | 10.34 | 1.333 | 1.39 | 0 | 3.1558 | 3.6911 |
| ff, 125 C, 1.71 V, res/cap high (ff_hot_rchigh) | 22.36 | 0.827 | 0.71 | 0 | 2.7937 | 3.3226 |

Every row is met but the high end at ff_hot_rchigh, 3.3226 GHz against 3.33, the same miss as the
VCO bench's coverage there (3.3230 GHz); it is listed in `signoff/pending`
(crossings:spec:crossing_cover_high). The low end at ss_cold_rclow meets 3.17 GHz by 14 MHz, so a
shift of the band plan alone cannot close the high end with margin at both.

### On the drawn divider

Once prescaler23 and div2 were drawn, every bench took their extraction, and the crossing rows ran
again in `.ci/run` on a clean clone of 6753d5a. The extraction put 3.1 fF of clock wiring on ckdiv,
and the duty error at ss_cold_rclow rose to 2.24 %, so the buffer's divider drive was widened
(`doc/failures.md`) before that run.

| crossing | start-up (ns) | swing band 8 (V) | duty error (%) | miscounts | band 0 low end (GHz) | band 15 high end (GHz) |
|---|---|---|---|---|---|---|
| ss, -40 C, res/cap high (ss_hot at -40 C) | 17.42 | 0.939 | 0.85 | 0 | 2.8634 | 3.4311 |
| ff, 125 C, 1.71 V, res/cap low (ff_cold at 125 C, 1.71 V) | 10.85 | 1.203 | 0.73 | 0 | 3.0647 | 3.5819 |
| ss, -40 C, res/cap low (ss_cold_rclow) | 10.34 | 1.334 | 0.74 | 0 | 3.1558 | 3.6911 |
| ff, 125 C, 1.71 V, res/cap high (ff_hot_rchigh) | 22.36 | 0.828 | 0.73 | 0 | 2.7939 | 3.3227 |

The high end at ff_hot_rchigh stays the one miss. The divider bench was not rerun at the eight
crossings of the table above on the extraction; the prescaler's own range at the three sign-off
corners is in the datasheet.

## Pump

The pump bench (`benches/pump.py`) was run once at four crossings of the sign-off corners, outside CI
and outside signoff. Each run used a header written in signoff's form (the kit's combined section for
the process, the res/cap swap, `.option seed=1`, `.temp`, `.param vdd`) and a netlist of the five
cells with the kit's standard cells. ngspice read signoff's own start-up file, which sets
`ngbehavior=hsa`. Without it the same deck reads the ff_cold zero-charge skew as +1.30 ps instead of
+0.89 ps, so a hand run must use it.

Command, from the project root, for each crossing NAME at supply V:

    SPICE_USERINIT_DIR=build/pumpwork/spiceinit SIGNOFF_VDD=V \
    SIGNOFF_HEADER=build/pumpwork/x_NAME.spice SIGNOFF_NETLIST=build/pumpwork/cross/netlist.spice \
    SIGNOFF_DIR=build/pumpwork/cross/NAME python3 benches/pump.py

The headers come from `build/pumpwork/mkhdr.py` and the loop over the four crossings is
`build/pumpwork/cross/run.sh`. Both folders are under build/ and are not kept.

### Results

Nominal devices, reltol 1e-5, 5 ps largest step, the bench as committed. The bracket is the
detector's, and the distance is from its farther edge to the pump's zero-charge skew.

| crossing | process | vdd (V) | temp (C) | res/cap | zero-charge skew (ps) | bracket (ps) | distance (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| slow, cold | ss | 1.71 | -40 | high | +0.452 | -0.268 .. 0.000 | 0.719 | 100 |
| fast, hot | ff | 1.71 | 125 | low | +0.457 | -0.287 .. 0.000 | 0.744 | 105 |
| ss_hot, res/cap low | ss | 1.71 | 125 | low | +1.382 | -0.259 .. 0.000 | 1.640 | 112 |
| ff_cold, res/cap high | ff | 1.89 | -40 | high | +0.680 | -0.273 .. 0.000 | 0.953 | 106 |

For comparison, the sign-off corners gave +0.038 ps (tt), -0.122 ps (ss_hot) and +0.889 ps
(ff_cold) in `signoff sim signoff/korclk.toml pump --corner tt,ss_hot,ff_cold`.

The detector stays within 0.3 ps of zero skew at every crossing. The pump's zero-charge skew misses
its 1 ps budget at ss_hot with low res/cap (+1.38 ps), which no sign-off corner covers. The ss_hot
corner itself gives -0.12 ps, so the passive corner moves the skew by about 1.5 ps there. The
charge slope rises from 0.46 to 0.61 fC/ps between the two, which puts Icp about 30 % higher with
the low resistors (ib = vmid / Rref). The cause of the skew's move was not run down.

These pump figures were taken before the pump gained its dummy switches on out and the down driver
moved from 0.93 to 0.912 of the up driver. That change moved the held skew at the sign-off corners
to -0.521 ps (tt), -0.650 ps (ss_hot) and +0.533 ps (ff_cold), and the crossings have not been rerun
since.
