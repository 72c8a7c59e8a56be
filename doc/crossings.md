# Crossings of the specification's ranges

The sign-off corners pair the slow process with heat and the fast process with cold. The
specification's ranges also allow the crossings, slow and cold and fast and hot at low supply, with
the resistors and capacitors at either extreme. Each block's shortest bench was run at these
crossings, outside CI. A crossing at which a block stopped working was mended and is kept as a row
(see the crossing bench below). The figures below are those of the last runs, on the trees of
1962bbf and 901f68f as each table says, unless a section names an earlier run.

## Running a bench at a crossing

The VCO, divider and pump benches were run through signoff on a copy of `signoff/korclk.toml` kept
outside the tree, with a `name` of its own and the corners below added. signoff accepts such a copy
when it is run from the project root, writes each corner's header in its own form (including the
mixed res/cap sections of the kit) and starts ngspice with its own start-up file, which sets
`ngbehavior=hsa`. The last two corners are crossings of the sign-off corners' supply and temperature
with the opposite passives, and only the pump bench was run there.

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
| ss_hot_ll | ss | 1.71 | 125 | low | low |
| ff_cold_hh | ff | 1.89 | -40 | high | high |

Command, from the project root of a copy of the tree after `make layout` (the benches simulate the
extraction of prescaler23 and div2), with the configuration's copy at COPY.toml:

    signoff sim COPY.toml vco -j 1 --corner ss_cold_hh,ss_cold_hl,ss_cold_lh,ss_cold_ll,ff_hot_hh,ff_hot_hl,ff_hot_lh,ff_hot_ll --out DIR

likewise `div` at the same eight corners and `pump` at all ten. Each of these benches runs two
ngspice processes at a time, so one corner runs at a time (`-j 1`). Each corner's header, decks and
logs are left in DIR/spec/BENCH/CORNER.

## VCO and buffer

Before the changes below, which landed with 06377da, the core did not oscillate at any slow, cold
crossing in runs of the command above at the eight crossings (table below). At ss, 1.71 V, -40 C its
operating point put 0.91 V across the PMOS pair and 0.78 V across the NMOS pair, which left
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
Kvp at the sign-off corners. The reasons are beside each device in the cells.

The table gives the VCO bench's last runs at the crossings. The fast, hot rows are from the tree of
1962bbf (`signoff sim COPY.toml vco -j 1 --corner ff_hot_hh,ff_hot_hl,ff_hot_lh,ff_hot_ll`). The
slow, cold rows are from 901f68f, the first tree with the bias's new start-up device (`signoff sim
COPY.toml vco -j 1 --corner ss_cold_hh`, then `--corner ss_cold_hl,ss_cold_lh,ss_cold_ll`), because
on 1962bbf two of them gave no figures and one stopped on a false failure (below). The sign-off
corners' figures of the same bench are in the korclk datasheet, section Frequency and tuning. The
step is the band step at 3.2 GHz.

| corner | cover low (GHz) | cover high (GHz) | overlap (%) | Kvp (MHz/V) | fine LSB (MHz) | step (MHz) | swing (V) | duty ckp (%) | duty ckdiv (%) | core (mW) | buffer (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hh | 2.8631 | 3.4252 | 60.36 | 68.60 | 0.2285 | 36.17 | 1.007 | 49.60 | 49.37 | 5.606 | 2.907 | 170 |
| ss_cold_hl | 3.1695 | 3.7134 | 111.38 | 66.14 | 0.2308 | 26.80 | 0.972 | 49.29 | 49.05 | 5.591 | 2.861 | 172 |
| ss_cold_lh | 2.8565 | 3.4023 | 45.05 | 64.41 | 0.2100 | 36.74 | 1.270 | 49.94 | 49.84 | 7.693 | 3.049 | 177 |
| ss_cold_ll | 3.1536 | 3.6899 | 92.07 | 63.65 | 0.2094 | 26.65 | 1.242 | 49.99 | 49.86 | 7.726 | 3.026 | 178 |
| ff_hot_hh | 2.7938 | 3.3231 | 74.44 | 111.00 | 0.2520 | 37.30 | 0.970 | 50.67 | 49.41 | 7.796 | 3.701 | 187 |
| ff_hot_hl | 3.0724 | 3.5910 | 131.63 | 114.05 | 0.2512 | 27.45 | 0.923 | 50.58 | 49.32 | 7.812 | 3.714 | 177 |
| ff_hot_lh | 2.7885 | 3.3137 | 64.54 | 92.47 | 0.2394 | 37.50 | 1.199 | 50.77 | 49.53 | 10.116 | 3.641 | 166 |
| ff_hot_ll | 3.0646 | 3.5819 | 119.69 | 93.87 | 0.2388 | 27.51 | 1.164 | 50.74 | 49.49 | 10.233 | 3.638 | 166 |

The swing is taken in the band that holds 3.2 GHz, and the duty cycles are those of that run. The
fine bank was monotonic at every crossing, with single-LSB steps of 0.2064 to 0.2480 MHz at slow and
cold and 0.2242 to 0.2629 MHz at fast and hot. Against the runs of the same command on the schematic
divider (tree of 06377da), the buffer draws 0.12 to 0.18 mW more with its wider divider drive, and
the band ends moved by less than 0.2 MHz. On 1962bbf, ss_cold_lh and ss_cold_ll printed the same
figures as in the table.

The VCO bench sets the bias's nodes with `.nodeset` (vgn 0.8 V, vgp 0.45 V), because at ss and -40 C
the operating point can otherwise leave the bias in its zero-current state, which makes band 0 ring
down (ss_cold_hh before the nodeset: overlap -2.60 %). On 1962bbf, with the bias's earlier start-up
diode, this did not suffice at the slow, cold crossings. At ss_cold_hh and ss_cold_hl every deck of
the band sweep failed dynamic and true gmin stepping and source stepping (singular matrix at
xvco.xbuf.xp), ngspice fell back to its transient operating point, and one transient stopped on
"timestep too small" (ss_cold_hl at 0.14 ps in band 9, ss_cold_hh at 15.7 ns). Those runs took 813
and 804 s of wall time and printed no figure. At ss_cold_lh and ss_cold_ll the sweep converged by
source stepping, but three of the four later decks at each corner fell back to the transient
operating point, and at ss_cold_ll one of them started with the bias off (below). On 901f68f every
deck at the four slow, cold crossings converged without the transient operating point, in 86 to 92 s
of wall time.

The following are missed at the crossings:

- Coverage: the high end is 3.3231 GHz at ff_hot_hh and 3.3137 GHz at ff_hot_lh, against 3.33. The
  low end is 3.1695 GHz at ss_cold_hl, 0.5 MHz inside 3.17. The band centres spread by about
  380 MHz over the crossings, while the 16 bands span about 530 MHz at the 37 MHz step budget, so a
  shift of the plan moves the miss from one end to the other.
- Kvp: 63.65 to 68.60 MHz/V at every slow, cold crossing, against 85. The varactors (gate on the
  tank, channel on vctl) sit in depletion there, because the tank's common mode (0.92 to 0.99 V) is
  only 0.07 to 0.13 V above vctl and the low-Vt threshold rises at -40 C.
- Fine LSB: 0.2100 MHz at ss_cold_lh and 0.2094 MHz at ss_cold_ll, against 0.2125, for the same
  reason.
- Band step at 3.2 GHz: 37.30 MHz at ff_hot_hh and 37.50 MHz at ff_hot_lh, against the 37 MHz
  budget.

### Fine-bank monotonicity at the slow, cold crossings

Each stair visits codes c, c+1, c+2, c+1 and c in 6 ns slots after an 80 ns warm-up. On 1962bbf at
ss_cold_ll, the stair at code 0 (band 1) read means of 3.185499, 3.184389 and 3.184300 GHz, steps of
-1.109 and -0.089 MHz, and the check failed. The stair's own visits disagree: code 0 read 6.19 MHz
lower at its second visit, 24 ns after the first, and code 1 read 2.44 MHz lower 12 ns later. In the
other two stairs of the same run the visits agree within 0.027 MHz and the steps are 0.2122 to
0.2175 MHz.

The deck's log gives the cause. Its operating point failed gmin and source stepping, and ngspice's
transient operating point left the bias in its zero-current state: x at 0 V, vgr at 1.33 V and
ib_vco at 0.33 V, where the kvp deck and the other stairs of the same run start at x 0.854 V, vgr
0.596 V and ib_vco 0.931 V. The 1 pC kick rang down within 5 ns, the tank stayed silent until the
bias started at about 72 ns, and the swing grew to 1.108 V at 80 ns and 1.220 V at 105 ns (1.242 V
in the kvp run). The stair's slots fell on that growth, and the frequency fell with the rising
swing. The bench's check cannot tell a step of the bank from this drift.

At ss_cold_lh the check passed on 1962bbf. The stair at code 253 read 3.245472, 3.245692 and
3.245907 GHz, steps of 0.2194 and 0.2156 MHz against a mean LSB of 0.2100 MHz, with its visits
within 0.028 MHz. The earlier failure there was rerun on the tree of 06377da with the same command
and read the same means to the last digit (3.251046, 3.249676 and 3.249434 GHz). Its stair at code
253 had started from the same zero-current state (x at 0 V, vgr 1.335 V, ib_vco 0.319 V), the tank
was silent from 5 to 70 ns, and the swing grew from 0.875 V at 75 ns to 1.275 V at 105 ns. Code 253
read 3.255464 GHz at its first visit and 3.246627 GHz at its second. Neither failure is a step of
the fine bank. On 901f68f no deck at the slow, cold crossings started with the bias off, and the
same stairs at ss_cold_ll gave steps of 0.2068 to 0.2175 MHz.

## Start-up

`benches/crossing.py` starts the core from a 0.1 fC kick, about the tank's thermal noise, with the
bias at its operating point. It runs band 0 at divide by 33, band 8 at 32 and band 15 at 32, each
for 70 ns, and prints the slowest time to 90 % of the settled swing, the swing in band 8, the worst
distance of a duty cycle from 50 % in bands 8 and 15, and the divider periods after the start-up
that miss the ratio. Band 0 lies below 3 GHz at every corner, so its duty cycle is printed but not
judged.

On the tree of 1962bbf, from `signoff sim signoff/korclk.toml crossing -j 1 --corner ss_hot,ff_cold`
and `signoff run signoff/crossings.toml` (the two configurations' crossings, described below):

| crossing | start-up band 0 / 8 / 15 (ns) | swing band 0 / 8 / 15 (V) | duty error (%) | divider periods counted, miscounts | CPU (s) |
|---|---|---|---|---|---|
| ss, -40 C, res/cap high (ss_hot at -40 C) | 17.42 / 11.84 / 7.74 | 0.740 / 0.939 / 1.172 | 0.85 | 14, 0 | 256 |
| ff, 125 C, 1.71 V, res/cap low (ff_cold at 125 C, 1.71 V) | 10.85 / 8.30 / 5.90 | 1.087 / 1.203 / 1.353 | 0.73 | 17, 0 | 53 |
| ss, -40 C, res/cap low (ss_cold_rclow) | 10.34 / 7.85 / 5.78 | 1.219 / 1.334 / 1.464 | 0.74 | 17, 0 | 55 |
| ff, 125 C, 1.71 V, res/cap high (ff_hot_rchigh) | 22.36 / 14.38 / 9.40 | 0.651 / 0.828 / 1.065 | 0.73 | 14, 0 | 48 |

The start-up, band-8 swing, duty error, miscounts and band ends of every crossing equal those of the
clean-clone run of 6753d5a to the printed digit.

The bias starts on its own. From a 20 ns supply ramp, the bias alone (with the VCO's diode load)
took these times to reach its running state, taken where the voltage across its resistor passes 30
mV, with the start-up diode that the bias had up to 1962bbf:

| corner | tt | ss_hot | ff_cold | ss_cold_hh | ss_cold_ll | ff_hot_hh |
|---|---|---|---|---|---|---|
| bias start-up (us) | 0.17 | 0.09 | 0.26 | 1.97 | 1.93 | 0.06 |

At ss, -40 C that diode conducted only while vgp - vgn exceeded its threshold, so the bias left its
stuck state only by leakage, in about 2 us. The start-up device was then replaced by an lvt PMOS
gated by the V/R node x, which gives 0.16 to 0.20 us at the four slow, cold crossings (Design
failures, the bias entry). The runs in this document were made before that change.

## Divider

The divider bench drives the buffer from its tank stand-in (0.8 V differential behind 115 ohm), so
its runs at the crossings include the buffer as changed above. On the tree of 1962bbf, with
prescaler23 and div2 extracted (`signoff sim COPY.toml div -j 1` at the eight crossings):

| corner | f_low (GHz) | f_high (GHz) | retime margin (ps) | power at 3.3 GHz (mW) | CPU (s) |
|---|---|---|---|---|---|
| ss_cold_hh | <= 2.771 | >= 3.636 | 122.8 | 0.466 | 211 |
| ss_cold_hl | <= 2.771 | >= 3.636 | 122.7 | 0.466 | 210 |
| ss_cold_lh | <= 2.771 | >= 3.636 | 122.7 | 0.466 | 206 |
| ss_cold_ll | <= 2.771 | >= 3.636 | 122.5 | 0.465 | 211 |
| ff_hot_hh | <= 2.770 | >= 3.636 | 253.4 | 0.513 | 211 |
| ff_hot_hl | <= 2.770 | >= 3.636 | 253.4 | 0.513 | 209 |
| ff_hot_lh | <= 2.770 | >= 3.636 | 253.4 | 0.513 | 219 |
| ff_hot_ll | <= 2.770 | >= 3.636 | 253.4 | 0.513 | 198 |

At every crossing both ratios count every period of the chirp (2.751 to 3.643 GHz), so f_low and
f_high are the chirp's ends, bounds rather than the edges of the range. The smallest retiming margin
is 122.5 ps, at ss_cold_ll, against the 50 ps of DR-9. On the schematic divider the same command at
the same crossings (tree of 06377da) had given 125.2 to 125.3 ps at slow and cold and 243.7 ps at
fast and hot, with 0.386 and 0.427 mW, so the extraction and the buffer's wider divider drive add
about 0.08 mW and move the margin by less than 10 ps. The sign-off corners' figures on the
extraction are in the korclk datasheet, section Divider. Nothing in the divider needed mending.

## Crossing bench in CI

`benches/crossing.py` holds the two crossings that needed mending, slow and cold and fast and hot,
as rows on start-up time (at most 40 ns), band-8 swing (at least 0.8 V), duty error (at most 2 %)
and miscounted divider periods (none). The rows take ss_hot with `at = {temp = -40}` and ff_cold
with `at = {temp = 125, vdd = 1.71}`, which gives ss_cold_hh and ff_hot_ll of the table above.
`signoff help spec` documents `at` for temp and vdd, and a row with `corners` runs at those corners
alone. A [[corner]] in the configuration has no key that keeps it to the project's rows, and every
locked row without `corners` would run there.

The bench also prints the two ends of the tuning range at vctl = vdd/2: band 0 with every fine unit
off (`band_low_ghz`, against the 3.17 GHz of range_low) and band 15 with every unit on
(`band_high_ghz`, against the 3.33 GHz of range_high), each from the last 8 ns of its run with the
trapezoidal frequency correction of the VCO bench. They are rows at both crossings.

### The crossings with passives against the transistors (R-29)

A row's `at` changes temperature and supply but not the resistor and capacitor models, so the two
crossings whose passives lie against the transistors are the corners of a second configuration,
`signoff/crossings.toml`: ss_cold_rclow (ss, 1.71 V, -40 C, resistors and capacitors low) and
ff_hot_rchigh (ff, 1.71 V, 125 C, resistors and capacitors high), with the crossing bench and its
six rows alone. With the three sign-off corners that makes five corners. `make test` runs it after
the main configuration.

At ss_cold_rclow the bench first stopped at its 5 minutes. The whole deck's operating point failed
gmin and source stepping under signoff's start-up file (`ngbehavior=hsa`), although true gmin
stepping converged without it, and ngspice's transient operating point then ran its 10 us at the
deck's 6 ps largest step. The bias's two loops each have a zero-current state, while the bias with
the filter alone converges at once. The bench now runs that operating point first and sets the whole
deck's nodeset from its five inner nodes (`crossing_bias.sp`).

The rows on the tree of 1962bbf (the runs of the start-up table above):

| crossing | start-up (ns) | swing band 8 (V) | duty error (%) | miscounts | band 0 low end (GHz) | band 15 high end (GHz) |
|---|---|---|---|---|---|---|
| ss, -40 C, res/cap high (ss_hot at -40 C) | 17.42 | 0.939 | 0.85 | 0 | 2.8634 | 3.4311 |
| ff, 125 C, 1.71 V, res/cap low (ff_cold at 125 C, 1.71 V) | 10.85 | 1.203 | 0.73 | 0 | 3.0647 | 3.5819 |
| ss, -40 C, res/cap low (ss_cold_rclow) | 10.34 | 1.334 | 0.74 | 0 | 3.1558 | 3.6911 |
| ff, 125 C, 1.71 V, res/cap high (ff_hot_rchigh) | 22.36 | 0.828 | 0.73 | 0 | 2.7939 | 3.3227 |

Every row is met but the high end at ff_hot_rchigh, 3.3227 GHz against 3.33, the same miss as the
VCO bench's coverage there (3.3231 GHz at ff_hot_hh). The low end at ss_cold_rclow meets 3.17 GHz by
14 MHz, so a shift of the band plan alone cannot close the high end with margin at both. The
extraction put 3.1 fF of clock wiring on ckdiv, and the duty error at ss_cold_rclow had risen to
2.24 % before the buffer's divider drive was widened (Design failures).

`signoff sim` with `--corner ss_hot,ff_cold` runs each row's `at` at both corners, so it also ran
the bench at ff_cold itself (ff, 1.89 V, -40 C, res/cap low) and at ss_hot with 125 C and 1.71 V,
which no row holds. At ff_cold the first two divider periods after the start-up in band 15 (3.6355
GHz, divide by 32) counted 3 clock cycles each, and the seven after them counted 32 (start-up 4.48
ns). The other figures there and at ss_hot were within the rows' limits (start-up 7.23 and 26.47 ns,
swing 1.298 and 0.914 V, duty error 1.38 and 0.87 %, band 15 high end 3.6355 and 3.3496 GHz). No row
judges these two runs.

## Pump

The pump bench (`benches/pump.py`) was run through signoff at the eight crossings and at ss_hot_ll
and ff_cold_hh (`signoff sim COPY.toml pump -j 1` at the ten corners, tree of 1962bbf). That tree
holds the pump's dummy switches on out and the down driver at 0.912 of the up driver. The runs use
nominal devices, reltol 1e-5 and a 5 ps largest step. The bracket is the detector's, and the
distance is from its farther edge to the held zero-charge skew. The limits are those of the
project's rows at the sign-off corners: ±1 ps held (pump_skew), ±5 ps on the loop filter
(pump_filter_skew) and 2 ps for the distance (detector_balance).

| corner | zero-charge skew, held (ps) | zero-charge skew, on the filter (ps) | bracket (ps) | distance (ps) | charge slope, held (fC/ps) | CPU (s) |
|---|---|---|---|---|---|---|
| ss_cold_hh | +6.417 (a) | none within ±20 (b) | -0.269 .. 0.000 | 6.686 (a) | 0.4621 | 176 |
| ss_cold_hl | +5.753 (a) | none within ±20 (b) | -0.269 .. 0.000 | 6.022 (a) | 0.4592 | 177 |
| ss_cold_lh | +48.041 (a) | none within ±20 (b) | -0.269 .. 0.000 | 48.310 (a) | 0.3965 | 171 |
| ss_cold_ll | +51.378 (a) | none within ±20 (b) | -0.269 .. 0.000 | 51.647 (a) | 0.3567 | 142 |
| ff_hot_hh | -0.832 | -0.949 | -0.271 .. 0.000 | 0.832 | 0.4617 | 144 |
| ff_hot_hl | -1.539 | -1.544 | -0.271 .. 0.000 | 1.540 | 0.4576 | 146 |
| ff_hot_lh | +0.429 | +0.623 | -0.271 .. 0.000 | 0.700 | 0.6156 | 145 |
| ff_hot_ll | -0.212 | +0.014 | -0.271 .. 0.000 | 0.213 | 0.6049 | 161 |
| ss_hot_ll | +1.889 | +1.814 | -0.272 .. 0.000 | 2.161 | 0.5595 | 154 |
| ff_cold_hh | -0.219 | -0.045 | -0.267 .. 0.000 | 0.219 | 0.5212 | 159 |

(a) The bench stopped on the filter run and printed nothing. These figures were taken from the held
run's own waveform file (pump.txt in the corner's folder) with the bench's functions `cycles`,
`zero_skew` and `bracket`. (b) The pulse charge on the filter stayed positive from -20 to +20 ps
(+10.8 to +21.5 fC at ss_cold_hh, +11.2 to +16.5 fC at ss_cold_lh) while out rose from 0.855 to
0.873 V over the run, so the bench found no zero.

On 901f68f, with the bias's new start-up device, the same command at ss_cold_hh and ss_hot_ll gave
the same figures within 0.001 ps (+1.890 ps held at ss_hot_ll, distance 2.162 ps).

For comparison, the sign-off corners gave -0.521 ps (tt), -0.650 ps (ss_hot) and +0.533 ps (ff_cold)
held and -0.158, -1.081 and +0.549 ps on the filter (korclk datasheet, section Reference spur,
static phase error and pump).

The following are missed:

- Held skew: +5.75 to +6.42 ps at ss, 1.71 V, -40 C with the resistors high and +48.0 to +51.4 ps
  with them low, -1.539 ps at ff_hot_hl and +1.889 ps at ss_hot_ll, against ±1 ps.
- Skew on the filter: no zero within ±20 ps at the four slow, cold crossings, against ±5 ps.
- Distance from the detector's bracket: 6.0 to 51.6 ps at the slow, cold crossings and 2.161 ps at
  ss_hot_ll, against 2 ps.

The detector stays within 0.3 ps of zero skew at every corner, so the misses are the pump's. Before
the dummy switches and the new driver ratio, `python3 benches/pump.py` run outside signoff with
signoff's headers and start-up file (tree of 355ff46) gave +0.452 ps held at ss, 1.71 V, -40 C with
both passives high and +1.382 ps at ss_hot_ll.

The operating points at the start of each held run (the bench's pump.log) show the up switches of
the pump leaving their design region at ss and -40 C. Their source is out (0.855 V), so at 1.71 V on
the gate they keep little overdrive once body effect and the cold threshold are counted.

| corner | tp - out, up switch (V) | vdda - tp, up source (V) | vbp (V) | replica amplifier tail (V) |
|---|---|---|---|---|
| ff_hot_hh | 0.033 | 0.822 | 0.630 | 0.291 |
| ss_hot_ll | 0.120 | 0.735 | 0.551 | 0.229 |
| ss_cold_hh | 0.441 | 0.414 | 0.374 | 0.173 |
| ss_cold_lh | 0.703 | 0.152 | 0.314 | 0.159 |

With the resistors low, ib and with it Icp are higher, the up switches need 0.70 V to carry it and
the up source's PMOS is left with 0.15 V, in its linear region. The replica loop then holds the up
current equal to the down current only by pulling vbp down. This points to the up switches, whose
current then depends on their gate voltage through each edge of up.

Two reruns of the held deck at ss_cold_hh separate the parts. They were run directly in ngspice in
copies of the corner's folder, with signoff's start-up file (`SPICE_USERINIT_DIR=DIR/spice ngspice
-b pump.sp`). Without the dummy switches and their two inverters the held zero moved from +6.417 to
+2.577 ps, so the kick cancellation, trimmed at the sign-off corners, adds about 3.8 ps here. With
the switches' channel currents saved, in the zero-skew cycle one unit of the up switch peaked at
58.4 uA and one of the down switch at 78.6 uA, while tp swung between 1.26 and 1.52 V. The cause was
not run down further, and the pump was not changed.