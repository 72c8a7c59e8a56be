# korclk datasheet

korclk is a 3.2/3.3 GHz hybrid LC PLL in SKY130 at 1.8 V. It is the transmit clock of a serial link
running 6.4 and 6.6 Gb/s half-rate, and it carries its own frequency and lock monitor. A 100 MHz
reference divided by 32 or 33 gives 3.200 or 3.300 GHz on the rail-to-rail outputs ckp and ckn.

The loop has two paths. A tri-state PFD and a matched current-steering charge pump drive vctl, which
sits on a resistor to mid-rail (vmid) with a ripple capacitor and tunes a MOS varactor. This is the
proportional path. A sense-amplifier bang-bang detector makes one early or late decision every
reference cycle. The logic sums two decisions every logic cycle, scales them by Ki and accumulates
them into an 8-bit integer code with an 11-bit fraction. The integer drives 255 thermometer units of
the fine bank, and a first-order delta-sigma modulator dithers one more unit with the fraction. This
is the integral path. A 4-bit MIM band bank, set by the band search at start-up, places the
oscillator's range.

The IP has two parts. `korclk_analog` is the transistor-level SPICE half
(`cells/korclk_analog.spice` and the leaf cells below it). `korclk_logic` is synthesisable
SystemVerilog (`rtl/`), clocked at 50 MHz, the reference halved.

## Blocks

| block | cell or module | function | supply |
|---|---|---|---|
| bias | `bias` | beta multiplier with start-up, sourcing the core's tail reference (ib_vco) and the pump current (ib_cp), which is set by vmid over a resistor of the loop resistor's type so that Icp times R tracks the sheet resistance | vdda |
| oscillator | `vco` (`coil`, `vco_core`, `varactor_prop`, `band_bank`, `fine_bank`) | complementary cross-coupled low-Vt pairs with a tail source, a pi model of the coil (about 1 nH differential, Q about 11 at 3.2 GHz), the proportional varactor on vctl, the 4-bit MIM band bank and 255 + 1 fine varactor units, each with its own driver | vdda |
| buffer | `vco_buf` | tank to rail, with ckp, ckn and a separate divider drive (ckdiv) | vdda |
| divider | `divider` (`prescaler23`, four `div2`, `mc_logic`, `retime`) | TSPC 2/3 prescaler whose PMOS header takes DFF1 off its supply in divide-by-2, four TSPC divide-by-2 stages, MC = qb1 + qb2 + qb3 + qb4 + mod, and cascade retiming of the last stage | vddd |
| reference input | kit `buf_1` and two `det_driver` | reference buffer, then matched final drivers for ref and div into the PFD and the detector, each with an equal 10 fF route | vddd |
| PFD | `pfd` | tri-state PFD of kit flip-flops with a delay in its reset, held in reset while pfd_en is low | vddd |
| charge pump | `cp` | current steering with a replica for the idle branch, dummy switches on out, and a divide-by-33 current step (r33) | vdda |
| loop filter | `lf_prop` | R from vctl to vmid, C2 (MIM) on vctl, and the vmid divider at vdda/2 with decoupling to both rails | vdda |
| detector | `bbpd` | symmetric arbiter in which ref and div each clock one half of a StrongARM latch and the first rising edge wins, with a keeper that holds early until the next decision | vdda |

The divider follows "Design and Analysis of Ultra Low Power True Single Phase Clock CMOS 2/3
Prescaler" (IEEE Transactions on Circuits and Systems I, 2010), section VI-B, with the MC logic of
"CMOS Low Power, High Speed Dual-Modulus 32/33 Prescaler in sub-nanometer Technology" (IJSTE),
section IV. The prescaler and first divide-by-2 are described under their own heading below.

| module | function |
|---|---|
| `clkgen` | clk_log = clk_ref / 2, reset synchronisers for every clock, and the run reset that ref_lost clears asynchronously |
| `watchdog` | ref_lost and ref_slow from the logic's heartbeat, on the divider clock |
| `freq_count` | Gray counters on div (14 bits) and div/2 (12 bits), synchronised into clk_log |
| `seq` | start-up sequencer and its gears |
| `band_search` | binary search of the band against the reference |
| `integral` | decision capture, saturating accumulator, thermometer encoder, delta-sigma dither and band hop |
| `lock_detect` | lock and loss of lock |
| `monitor` | frequency monitor on div/2 |
| `regs` | APB registers, with handshakes into and out of clk_log |

## Operation

### Locked operation

In lock the PFD and pump correct every reference edge through the proportional path. The detector's
decision is captured on the falling edge of clk_ref, two decisions are registered in clk_log, and
the accumulator moves by Ki = 2^-ki_trk LSB per decision when both agree and holds when they split.
The reset value of ki_trk is 9. The integer code drives the thermometer units and the fraction
drives the dither unit through the modulator.

When the integer code comes within 8 LSB of a rail, the band hops one step toward that rail and the
code is reloaded one band step (148 LSB) away from it, on the same clk_log edge so that the two
steps cancel. The sequencer then returns to acquisition. A further hop is blocked for 255 logic
cycles. A hop beyond band 0 or 15, or a third hop before lock has been held for 1024 logic cycles,
ends in CAL_FAIL.

Lock detection uses windows of 128 logic cycles (256 reference cycles, 2.56 µs). It counts the
divider edges since the gear shift began and compares the total with the accumulated target, so a
slip of any size keeps growing until it fails. Lock is declared at the end of the second window or
later, when the total is within 1 count, 25 to 75 % of the window's 256 decisions are early and the
code stayed within 8 to 247. It is held while the total stays within 2 counts. A count outside that,
or two unbalanced windows in a row, drops lock and restarts the band search.

The monitor counts div/2 (50 MHz at either ratio) in sub-counts of 1024 reference cycles, nominally
512 each, and keeps the last eight (8192 reference cycles, nominally 4096). Each sub-count slides
the window. The monitor restarts at every rising edge of lock and judges partial sums of k
sub-counts against 512·k ± W once five exist, so it can flag 51.2 µs after lock. W is MON_WIN (8
counts after reset). A sub-count that spans a reference outage is dropped. MON_COUNT holds the last
full sum.

At the ports, lock = lock_q and not ref_lost, and mon_flag = offset_flag or ref_lost, so both act
while clk_log is stopped.

### Start-up and calibration

Bias and oscillator run whenever en is high, independent of the sequencer, so the divider clock runs
without a reference. After rst_n is released, the reset synchronisers need two clk_log edges, and
the sequencer's own reset also waits until the watchdog has seen four heartbeats. The clk_log side
then requests a full copy of the configuration from the pclk side, so a pulse on rst_n alone keeps
every register value.

The sequencer's states, with their codes in STATUS, are as follows. Times are given at the reset
values of the registers and a 100 MHz reference. One logic cycle is two reference cycles (20 ns).

| state | code | action | leaves when | time |
|---|---|---|---|---|
| IDLE | 0 | integral held at mid code 128, PFD in reset | the configuration has arrived and CTRL.enable is 1 | a few clk_log and pclk cycles |
| SEARCH | 1 | PFD in reset (vctl at vmid), code at 128, binary search over the four band bits from band 8 | the search ends, with the chosen band or a failure | about 1494 logic cycles, 2988 reference cycles, 29.88 µs (about 965 cycles, 19.30 µs, when the search ends at band 15) |
| ACQUIRE | 2 | loop closed, Ki = 2^-ki_acq (ki_acq = 2), band hops allowed | its timer ends | 150 logic cycles, 300 reference cycles, 3.00 µs |
| SHIFT | 3 | Ki moves one step toward ki_trk every 12 logic cycles, and lock detection starts | Ki has reached ki_trk and its last step has run | 96 logic cycles, 192 reference cycles, 1.92 µs (eight periods of 0.24 µs) |
| TRACK | 4 | Ki = 2^-ki_trk (ki_trk = 9) | a lock-detect window declares lock | about 160 logic cycles, 320 reference cycles, 3.20 µs (lock at the end of the second window after the gear shift began) |
| LOCKED | 5 | lock asserted, monitor restarted | lock is lost | |
| CAL_FAIL | 6 | cal_fail asserted, PFD in reset. Entered when the search fails, a band hop is refused or the reference is slow | CMD.restart, CTRL.enable = 0, CTRL.open_loop = 1 or a reset | |
| OPEN | 7 | open loop, with the band from BAND_OVR, the fine code from FINE_OVR and the PFD in reset | CTRL.open_loop = 0 | |

Each band-search trial settles for 16 logic cycles and then counts the full-rate divider. The three
upper bits use windows of 256 reference cycles (target 256 counts), so a trial takes 145 logic
cycles (2.90 µs). The last bit and a rounding trial on the neighbouring band use windows of 1024
reference cycles (target 1024), 529 logic cycles (10.58 µs) each. The search keeps the nearer of the
two bracketing bands and fails if its count is more than 7 from 1024. A count within 7 puts the
target within about 22 MHz of mid fine code, about 10 MHz inside the fine range's half-span.

From reset release to lock, these add to 1900 logic cycles (38.00 µs) plus the reset and
configuration cycles. In the CI run of 0f5ca77 (figures under Electrical characteristics), the model
bench measured 38.222 µs at every corner and ratio, and the logic bench 38.23 µs at divide by 32 and
38.18 µs at divide by 33.

### Restart, rate change and loss of lock

A write of 1 to CMD bit 0, or a change of CTRL.rate, restarts the sequencer at SEARCH from any state
except IDLE and OPEN. CTRL.rate sets mod (low selects 33) and r33, which lowers the pump current to
0.94 of its divide-by-32 value. CTRL.enable = 0 returns the sequencer to IDLE. Loss of lock in
SHIFT, TRACK or LOCKED restarts the band search.

### Reference loss and slow reference

The watchdog runs on the divider clock and counts the divider cycles between heartbeats (clk_log
toggles, one every two reference cycles). ref_lost is set at reset and clears after four heartbeats
within 16 divider cycles of each other. It is set again after 16 divider cycles without one.
ref_lost resets the sequencer, band search, integral path and lock detector asynchronously, and
their release waits for two clk_log edges after the reference returns. The sequencer then starts
again from IDLE.

Four heartbeats in a row, each 12 divider cycles or more after the last, mark the reference slow. A
slow reference sends the sequencer to CAL_FAIL, and ref_lost then waits 1023 divider cycles before
it sets, so that it does not set and clear on every long gap. A slow reference whose gaps stay under
12 divider cycles ends in CAL_FAIL from the band search instead, because no band comes within 7
counts of the target. The 14-bit divider count keeps such a reference from aliasing onto a window's
target.

### Open loop

With CTRL.open_loop = 1 the sequencer goes through IDLE to OPEN. The band follows BAND_OVR, the fine
code follows FINE_OVR with a zero fraction, the PFD stays in reset and the integral path holds.

## Ports

### korclk_analog

`cells/korclk_analog.spice` is written by `cells/gen_korclk_analog.py`. The fine-bank bits are
separate ports t0 to t254.

| port | direction | supply | function |
|---|---|---|---|
| ref | input | vddd | 100 MHz reference, CMOS levels, into the kit buffer |
| en | input | vdda | bias enable, high is on. It must follow the IP's reset, not the sequencer, so that the divider clock runs without a reference. It was held high in every run |
| pfd_en | input | vddd | high lets the PFD run, low holds it in reset (pump idle, vctl at vmid) |
| mod | input | vddd | high divides by 32, low by 33 |
| r33 | input | vdda | high lowers the pump current to 0.94 of its divide-by-32 value |
| b0 to b3 | input | vdda | band code, b3 the MSB. A higher code gives a higher band |
| t0 to t254 | input | vdda | fine-bank thermometer. A unit that is high raises the frequency |
| dith | input | vdda | dither unit of the fine bank, from the delta-sigma modulator |
| early | output | vdda | detector decision, high when the divider's edge arrived first |
| div | output | vddd | divider output, rising edge is the timing edge, high for 16 VCO periods |
| divb | output | vddd | complement of div, not used inside |
| ckp, ckn | output | vdda | 3.2/3.3 GHz rail-to-rail clock. korclk_analog holds 50 fF on each as the link's clock load, and every figure was taken with it |
| vctl | analog | vdda | proportional control node, brought out to the top level |
| vmid | analog | vdda | mid-rail reference of the loop filter, brought out to the top level |
| outp, outn | analog | vdda | tank nodes, brought out to the top level. No figure was taken with a load on vctl, vmid, outp or outn |
| vdda, vssa | supply | | analog supply and ground (bias, oscillator, buffer, pump, filter, detector, fine and band drivers) |
| vddd, vssd | supply | | digital supply and ground (reference buffer, final drivers, PFD, divider) |

### korclk_logic

`rtl/korclk_logic.sv` is the top. The logic's supply is vddd. In the domain column, clk_log is
clk_ref halved.

| port | direction | domain | function |
|---|---|---|---|
| clk_ref | input | clk_ref | 100 MHz reference, the same clock as ref. Both edges are used |
| rst_n | input | asynchronous | loop reset, low active, released through a synchroniser in every clock |
| clk_div | input | clk_div | divider output (div) |
| bb_early | input | clk_ref | detector decision (early), sampled on the falling edge of clk_ref |
| pclk | input | pclk | APB clock |
| presetn | input | asynchronous | APB reset, low active |
| psel, penable, pwrite | input | pclk | APB control |
| paddr[5:0] | input | pclk | byte address |
| pwdata[15:0] | input | pclk | write data |
| prdata[15:0] | output | pclk | read data, zero outside a read access |
| pready | output | pclk | tied high, no wait states |
| pslverr | output | pclk | error on the access (see Registers) |
| band[3:0] | output | clk_log | band code to b0 to b3 |
| therm[254:0] | output | clk_log | thermometer to t0 to t254 |
| dith | output | clk_log | dither bit to dith |
| mod | output | clk_log | ratio to mod (high at reset, divide by 32) |
| r33 | output | clk_log | pump step to r33 (low at reset) |
| pfd_en | output | clk_log | PFD enable, high in ACQUIRE, SHIFT, TRACK and LOCKED |
| lock | output | clk_log and clk_div | lock, cleared at once by ref_lost |
| cal_fail | output | clk_log | high in CAL_FAIL |
| mon_flag | output | clk_log and clk_div | monitor flag, or ref_lost |
| ref_lost | output | clk_div | reference missing |

The four status outputs are meant to be read through synchronisers. The flow bounds their paths to
10 ns and gives them no output delay.

## Registers

The registers sit on APB at pclk. paddr[5:2] selects a 16-bit register and paddr[1:0] must be 0.

| address | register | bits | field | access | reset | function |
|---|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | enable | RW | 1 | 0 holds the sequencer in IDLE |
| | | 1 | rate | RW | 0 | 0 divides by 32 (3.2 GHz), 1 by 33 (3.3 GHz) and sets r33. A change restarts the band search |
| | | 2 | open_loop | RW | 0 | 1 runs open loop (OPEN) |
| 0x04 | CMD | 0 | restart | W | 0 | a write of 1 restarts the band search. Reads return 0 |
| 0x08 | KI | 3:0 | ki_acq | RW | 2 | acquisition gear, Ki = 2^-ki_acq LSB per decision |
| | | 7:4 | ki_trk | RW | 9 | tracking gear, Ki = 2^-ki_trk LSB per decision |
| 0x0C | BAND_OVR | 3:0 | band | RW | 8 | band in open loop |
| 0x10 | FINE_OVR | 7:0 | fine | RW | 128 | fine code in open loop |
| 0x14 | MON_WIN | 7:0 | window | RW | 8 | monitor tolerance W in counts, 1 to 255 |
| 0x18 | STATUS | 0 | lock | R | 0 | lock |
| | | 1 | cal_fail | R | 0 | calibration failed |
| | | 2 | mon_flag | R | 0 | monitor flag |
| | | 3 | ref_lost | R | 0 | reference missing |
| | | 7:4 | state | R | 0 | sequencer state (codes under Start-up and calibration) |
| | | 11:8 | band | R | 0 | band in use |
| 0x1C | CODE | 7:0 | code | R | 0 | integer part of the integral code |
| 0x20 | MON_COUNT | 13:0 | count | R | 0 | last full monitor sum over 8192 reference cycles, nominally 4096 |
| 0x24 | FREQ_COUNT | 15:0 | count | R | 0 | divider count of the last band-search window (target 256 or 1024) or lock-detect window (target 256) |

Bits not listed read 0 and ignore writes. pslverr is asserted in the access phase, and the access
does nothing, in these cases:

- paddr[1:0] is not 0 (a read returns 0)
- paddr is 0x28 or above (a read returns 0)
- a write to STATUS, CODE, MON_COUNT or FREQ_COUNT
- a write of 0 to MON_WIN[7:0], which keeps its old value

A write of a KI field outside 1 to 12 is clamped to the nearer end without an error (0x00F0 reads
back as 0x00C1). Every other field accepts every value.

A write reaches clk_log as one configuration word through a toggle handshake. Writes made while one
word is in flight go out together in the next. STATUS bits 3:0 pass through two-flop synchronisers.
The state, band, code and counts are held in clk_log until pclk has taken them, so a read never
mixes two updates. They read 0 until the first word has crossed after presetn.

## Operating conditions

| parameter | min | typ | max | unit | note |
|---|---|---|---|---|---|
| supply, vdda and vddd | 1.71 | 1.80 | 1.89 | V | both at the same voltage in every run |
| temperature | -40 | 27 | 125 | °C | |
| reference frequency | | 100 | | MHz | 50 % duty in every run, and both edges are used |
| logic clock clk_log | | 50 | | MHz | the reference halved |
| APB clock pclk | | | 50 | MHz | the period at which the flow timed it |
| output frequency | | 3.200 / 3.300 | | GHz | divide by 32 / 33 |

The specification's corners, which every row of `signoff/korclk.toml` runs at unless it names its
own:

| corner | process | vdd (V) | temperature (°C) | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 | 27 | typical |
| ss_hot | ss | 1.71 | 125 | high |
| ff_cold | ff | 1.89 | -40 | low |

These crossings of the specification's ranges run in CI.

| crossing | made from | process | vdd (V) | temperature (°C) | resistors and capacitors | configuration |
|---|---|---|---|---|---|---|
| slow, cold | ss_hot with `at = {temp = -40}` | ss | 1.71 | -40 | high | `signoff/korclk.toml` |
| fast, hot | ff_cold with `at = {temp = 125, vdd = 1.71}` | ff | 1.71 | 125 | low | `signoff/korclk.toml` |
| ss_cold_rclow | its own corner | ss | 1.71 | -40 | low | `signoff/crossings.toml` |
| ff_hot_rchigh | its own corner | ff | 1.71 | 125 | high | `signoff/crossings.toml` |

The logic is timed at the kit's Liberty corners ss at 1.60 V and 100 °C and ff at 1.95 V and -40 °C,
with 5 % derates. The kit has no standard-cell view at 1.71 V or 125 °C, and these two bracket the
supply and temperature range.

## Electrical characteristics

Unless a table says otherwise, its figures come from `.ci/run` on a clean clone of commit 0f5ca77
(here, the CI run). That script runs `make test`, which runs `signoff run signoff/korclk.toml`,
`signoff run signoff/crossings.toml` and `signoff run signoff/prescaler.toml`. Each figure is what a
bench printed in its run folder. The same script on a clean clone of 6753d5a, whose cells are the
same, printed the same value for every row except the flow's, which it did not yet run. The README's
results come from a later run of the script, on a clean clone of 4cc9411, in which the loop, model,
sign, pump, spe and crossing benches printed figures that differ from these. signoff runs
every command below as `python3 benches/timed.py COMMAND` at each corner, and SIGNOFF_NDIV sets the
ratio where a row asks for both.

| bench | command | runs |
|---|---|---|
| vco | `python3 benches/vco.py` | tt, ss_hot, ff_cold |
| div | `python3 benches/div.py` | tt, ss_hot, ff_cold, both ratios in each run |
| pump | `python3 benches/pump.py` | tt, ss_hot, ff_cold |
| spur | `python3 benches/spur.py` | tt, ss_hot, ff_cold |
| spe | `python3 benches/spe.py` | tt, ss_hot, ff_cold, 30 mismatch samples each |
| model | `python3 model/run.py model` | tt, ss_hot, ff_cold, divide by 32 and 33 |
| loop | `python3 model/run.py loop` | tt, ss_hot, ff_cold, divide by 32 and 33 |
| converge | `python3 model/run.py converge` | ff_cold, divide by 32 |
| sign | `python3 model/run.py sign` | tt, divide by 32 |
| logic | `python3 tb/logic_bench.py` | once, no corner |
| flow | `python3 benches/flow.py` | once, at the two Liberty corners |
| crossing | `python3 benches/crossing.py` | the four crossings above |
| pre | `python3 benches/pre.py` | tt, ss_hot, ff_cold, in `signoff/prescaler.toml` |

The source column says what was simulated.

| source | meaning |
|---|---|
| transistors | the kit's devices, with every leaf cell from its schematic with estimated wire loads, except prescaler23 and div2, which are their Magic extraction (capacitance only) |
| extraction | the extracted prescaler23 and div2 as the device under test |
| fitted run | the loop bench's settling run, in which the oscillator and the divider are behavioural, fitted in the same command to that corner's transistors, every other analog block is transistors and the integral path is the RTL in co-simulation |
| model | the real-number SystemVerilog model with the real logic, on parameters that the same command measured on transistors at that corner |
| estimate | the noise budget, which combines .noise of the pump, filter and oscillator with the oscillator's impulse sensitivity function |
| RTL | the logic in Icarus around the real-number model at its nominal values |

ngspice's devices are silent in transient, so every jitter and phase-noise figure is an estimate.
signoff's table labels the rows of `signoff/korclk.toml` "on the schematic", while its netlists of
prescaler23 and div2 in the run folder are the extractions.

A figure written "<=" or ">=" is the end of a sweep at which the circuit still worked. A row of the
specification that is not met is marked so and is listed in `signoff/pending`.

### Frequency and tuning

These figures come from the vco bench on transistors, with the tank loaded by the buffer and the
divider.

| figure | specification | tt | ss_hot | ff_cold | unit |
|---|---|---|---|---|---|
| coverage, low end (range_low) | <= 3.17 | 2.9601 | 2.8177 | 3.1038 | GHz |
| coverage, high end (range_high) | >= 3.33 | 3.4918 | 3.3494 | 3.6364 | GHz |
| smallest overlap of adjacent bands (band_overlap) | >= 30 | 92.42 | 62.35 | 136.78 | % of a step |
| Kvp at vmid near 3.2 GHz | | 91.48 | 89.67 | 103.10 | MHz/V |
| fine LSB, range over 255 in the band holding 3.2 GHz | | 0.2418 | 0.2309 | 0.2568 | MHz |
| fine range, band holding 3.2 GHz | | 61.66 | 58.87 | 65.50 | MHz |
| fine range over the largest step, least | | 1.900 | 1.600 | 2.332 | |
| largest band step, any band | | 38.07 | 38.83 | 36.84 | MHz |
| band step at 3.2 GHz | | 31.73 | 36.37 | 27.12 | MHz |
| fine bank monotonic | | yes | yes | yes | |
| tank swing, differential peak | | 1.210 | 1.051 | 1.233 | V |
| duty cycle, ckp / ckn / ckdiv | | 51.08 / 51.07 / 50.21 | 50.89 / 50.89 / 49.96 | 51.49 / 51.48 / 50.50 | % |

All three rows of the specification are met. The design budgets for the other rows are Kvp 85 to 115
MHz/V, a fine LSB of 0.2125 to 0.2875 MHz, a fine range of at least 1.3 band steps, a step of at
most 37 MHz at 3.2 GHz, a swing of at least 0.8 V at ss_hot and a duty cycle of 50 ± 2 %. The
largest step over all bands exceeds 37 MHz at tt and ss_hot, while the step at 3.2 GHz is within it
at every corner.

![VCO tuning at tt, each band from fine code 0 to 255 at vctl = VDD/2, with Kvp marked at band 8, code 81 (benches/plot_tuning.py)](plots/tuning_tt.png)

The plot was drawn from `signoff sim signoff/korclk.toml vco --corner tt` on the tree of 1962bbf,
which gave the figures of the table's tt column (band 0 2.9601 to 3.0113 GHz, band 15 3.4176 to
3.4918 GHz, Kvp 91.48 MHz/V at 3.2005 GHz).

### Loop parameters

These figures come from the loop bench on transistors (the loop deck's own open-loop runs), at divide
by 32 / 33 unless a row says otherwise. C2 is the capacitance on vctl as the model bench measured it.
The charge slope is that of the PFD and pump on the loop filter and the proportional varactor, with
skews of one sign shrinking by 0.75 a cycle from 50 to 2 ps and then of the other, fitted within
20 ps, from `signoff sim signoff/korclk.toml loop --corner tt,ss_hot,ff_cold --at ndiv=32,33` on
the tree of 8dc9633.

| figure | tt | ss_hot | ff_cold | unit |
|---|---|---|---|---|
| pump current Icp, DC | 453.12 / 425.64 | 368.43 / 347.75 | 555.66 / 519.43 | µA |
| pump charge slope as the loop settles, the model's Icp (8dc9633) | 505.47 / 475.15 | 371.01 / 358.04 | 644.35 / 605.29 | µA |
| R, vctl to vmid | 7.500 | 8.727 | 6.455 | kΩ |
| vmid source resistance | 2.501 | 2.902 | 2.157 | kΩ |
| Icp times (R + vmid source), divide by 32 | 4.532 | 4.285 | 4.785 | V |
| Kvp fitted over vctl ± 67 mV about vmid | 90.27 / 96.61 | 89.04 / 94.82 | 102.05 / 108.67 | MHz/V |
| C2, divide by 32 (bench model) | 1.43 | 1.62 | 1.30 | pF |
| band in lock | 8 / 11 | 12 / 15 | 3 / 6 | |
| vctl ripple at the VCO frequency, ten-cycle run | 61.12 / 68.57 | 42.42 / 48.97 | 83.73 / 89.33 | mV pk-pk |

The design budgets put Icp times (R + vmid source) at 4.5 V ± 10 % and C2 at 1.5 pF at most. C2
exceeds its budget at ss_hot (listed in `signoff/pending`), where the bandwidth and peaking rows are
still met.

### Loop dynamics and lock

Every row gives its figures at divide by 32 / 33. A row marked 8dc9633 comes from `signoff sim
signoff/korclk.toml BENCH --corner tt,ss_hot,ff_cold --at ndiv=32,33` on the tree of 8dc9633 (the
converge bench at ff_cold, divide by 32, alone), and so do the model bench's rows.

| figure | specification | tt | ss_hot | ff_cold | unit | source, bench |
|---|---|---|---|---|---|---|
| closed-loop -3 dB bandwidth (bandwidth) | 2 to 4.5 | 3.13 / 2.97 | 2.70 / 2.51 | 3.68 / 3.62 | MHz | model, model |
| peaking (peaking) | <= 1.5 | 0.40 / 0.50 | 0.48 / 0.68 | 0.36 / 0.45 | dB | model, model |
| peaking, worst of Kvp ± 15 % and Icp·R ± 10 % | | 0.76 / 0.76 | 0.96 / 1.00 | 0.57 / 0.64 | dB | model, model |
| bandwidth at Kvp × 0.85 and Icp·R × 0.9 | | 2.32 / 2.30 | 2.01 / 1.91 | 2.71 / 2.67 | MHz | model, model |
| detector timing noise in lock | | 0.810 / 0.829 | 0.962 / 0.986 | 0.761 / 0.773 | ps rms | estimate, model |
| settling from a 50 ps error to within 5 ps of the settled value (settling, 8dc9633) | <= 40 | 16 / 16 | 16 / 16 | 12 / 13 | reference cycles | fitted run, loop |
| the model's settling from the same start (8dc9633) | | 15 / 14 | 16 / 16 | 11 / 12 | reference cycles | model, loop |
| model against the fitted run (model_agreement, 8dc9633) | <= 20 | 6.2 / 12.5 | 0.0 / 0.0 | 8.3 / 7.7 | % | loop |
| fitted run's settling, ruler refined until the count holds, divide by 32 only (8dc9633) | | | | 12 | reference cycles | fitted run, converge |
| model against it, divide by 32 only (model_agreement_converged, 8dc9633) | <= 20 | | | 8.3 | % | converge |
| settled phase error | | -0.046 / 0.035 | -0.029 / -0.017 | -0.283 / -0.288 | ps | fitted run, loop |
| early decisions over the settled cycles | | 52 / 56 | 36 / 60 | 54 / 52 | % | fitted run, loop |
| detector gap, pump pulse charge over Icp | | 0.099 / 0.470 | 0.720 / 1.234 | 0.968 / 0.647 | ps | fitted run, loop |
| rise times of refd and divd apart | | 0.97 / 0.95 | 0.95 / 0.98 | 1.07 / 1.13 | % | transistors, loop ten-cycle run |
| ten-cycle run faults (miscounts and wrong signs) | | 0 / 0 | 0 / 0 | 0 / 0 | | transistors, loop ten-cycle run |
| warm-ups off balance | | 0 / 1 | 0 / 1 | 0 / 1 | | transistors and fitted run, loop |
| lock from reset release (lock_time, stretch) | <= 40 | 38.222 / 38.222 | 38.222 / 38.222 | 38.222 / 38.222 | µs | model, model |

The project's warm_up_balance row is not met. The ten-cycle run's transistor warm-up at divide by 33 ends off balance at
every corner (81, 86 and 10 % early at tt, ss_hot and ff_cold), and the ten-cycle run that continues
it still counts every divider period right and gives every segment's charge and code step the right
sign. The project's rows put the detector gap at 5 ps and the edge difference at 20 % at most, and
both hold. The bandwidth at the low extreme of Kvp and Icp·R falls below 2 MHz at ss_hot, divide by
33. No row judges it.

The sign run (tt, divide by 32, transistors) presets the code 4 LSB above and below the warm-up's
lock code in the acquisition gear. The two runs closed 131.25 % of the 8 LSB gap between them in 30
reference cycles, so the detector's sense against the RTL is right.

The whole loop on transistors, with the integral path as RTL, runs outside CI through `make lock`
(`KORCLK_FULL_LOOP=tt signoff sim signoff/lock.toml loop --corner tt --at ndiv=32`). On a clean
clone of 3b95cb6 (the settling run's 20 ps ruler on 1962bbf, whose cells are those of the bias
before its written-out units and new start-up), the run took 87 minutes and the loop locked. It
settled in 13 cycles to a settled error of 0.137 ps, the code drifted 0.0195 LSB over the last 50
cycles, 58 % of the decisions were early and the detector gap was 1.638 ps. The loop drew 14.64 mW,
the ten-cycle run had no fault, and the model settled in 15 cycles, 15.4 % apart. The exit status
was 1 because the ten-cycle run's own warm-up ended with 24 % early decisions (warm_up_balance).

![Whole transistor loop at tt, divide by 32, from a 50 ps start in the tracking gear (make lock on 3b95cb6)](plots/lock_tt.png)

### Jitter and phase noise

These figures are estimates from the model bench, rms from 10 kHz to 50 MHz with a -150 dBc/Hz
reference floor, at divide by 32 / 33, from `signoff sim signoff/korclk.toml model --corner
tt,ss_hot,ff_cold --at ndiv=32,33` on the tree of 8dc9633. Divider and buffer noise is not estimated.

| term | tt | ss_hot | ff_cold | unit |
|---|---|---|---|---|
| reference floor | 0.1459 / 0.1440 | 0.1335 / 0.1340 | 0.1618 / 0.1583 | ps |
| pump, bias and filter | 0.4753 / 0.4912 | 0.7136 / 0.7334 | 0.3567 / 0.3654 | ps |
| oscillator devices | 0.0481 / 0.0573 | 0.0448 / 0.0447 | 0.0384 / 0.0444 | ps |
| delta-sigma modulator | 0.3863 / 0.4038 | 0.3719 / 0.3937 | 0.4089 / 0.4241 | ps |
| bang-bang dither | 0.0437 / 0.0460 | 0.0513 / 0.0534 | 0.0390 / 0.0411 | ps |
| random jitter (jitter, specification at most 1.5 ps, stretch 1.1 ps) | 0.6329 / 0.6561 | 0.8185 / 0.8460 | 0.5689 / 0.5849 | ps |

Both the binding row and the stretch row are met at every corner and ratio.

![Output phase noise by source at tt, divide by 32, an estimate with each source's rms jitter from 10 kHz to 50 MHz (model/plot_noise.py)](plots/phase_noise_tt.png)

The plot was drawn from the tt, divide by 32, run of that command. Its jitter terms are those of the
table's tt column at divide by 32.

### Reference spur, static phase error and pump

Every figure in this table comes from transistors.

| figure | specification | tt | ss_hot | ff_cold | unit | bench |
|---|---|---|---|---|---|---|
| reference spur at a 30 ps static phase error (ref_spur) | <= -42 | -58.00 | -59.72 | -54.53 | dBc | spur |
| static phase error, worst of 30 mismatch samples (static_phase_error) | <= 30 | 56.04 | 79.06 | 41.90 | ps | spe |
| pump zero-charge skew, out held at vmid | | -0.521 | -0.650 | +0.533 | ps | pump |
| pump zero-charge skew, out on the loop filter | | -0.158 | -1.081 | +0.549 | ps | pump |
| detector balance bracket, farther edge from the pump's zero | | 0.521 | 0.650 | 0.800 | ps | pump |
| pump charge slope, out held at vmid | | 0.5384 | 0.4311 | 0.6946 | fC/ps | pump |

The charge slope with out held comes from a staircase of alternating sign. It is not the loop's
gain, which is the slope on the loop's own load as the loop settles (Loop parameters).

static_phase_error is not met. 26 of the 90 samples exceed 30 ps, and the worst lies at ss_hot.
Under mismatch the detector's bracket reaches 18.21 ps from zero (ss_hot, sample 27) against its 10
ps design budget. The project's rows put the held skew within ±1 ps, the skew on the filter within
±5 ps and the bracket within 2 ps of the pump's zero, and all hold.

### Divider

These figures come from the div bench on transistors (prescaler23 and div2 extracted, the rest of
the divider from its schematics). The divider is driven by the buffer from a tank stand-in with the
weakest allowed swing (0.8 V differential behind 115 Ω) and loaded by the final driver, PFD and
detector.

| figure | specification | tt | ss_hot | ff_cold | unit |
|---|---|---|---|---|---|
| lowest frequency at which every period counts 32 and 33 (divider_low) | <= 2.8 | <= 2.771 | <= 2.771 | <= 2.770 | GHz |
| highest frequency at which every period counts 32 and 33 (divider_high) | >= 3.6 | >= 3.637 | >= 3.637 | >= 3.636 | GHz |
| smallest retiming margin, 2.8 to 3.6 GHz | | 233.0 | 139.7 | 208.6 | ps |

Both ends are the ends of the chirp, where every period still counted right. The design budget for
the retiming margin is 50 ps. The prescaler's own range on its extraction is under Prescaler and
first divide-by-2.

### Monitor and reference loss

These figures come from the real-number model in the model bench, at divide by 32 and 33 and at
every corner (the command of the jitter table on the tree of 8dc9633), unless a row names the logic
bench.

| figure | specification | every corner and ratio | unit |
|---|---|---|---|
| largest count error of a locked loop (monitor_count) | <= 2 | 1 | counts |
| time from a +0.5 % or -0.5 % offset, a missing reference or a power-up without one to the flag (monitor_flag) | <= 1 | 0.6249 | windows of 8192 reference cycles |
| flags raised on a locked loop (monitor_false_flags) | 0 | 0 | |
| flag and lock low after the reference stops | | 0.1791 to 0.1804 | µs |
| relock after a 1 ms outage, from the reference's return | | 38.215 | µs |
| relock after a rate write | | 38.04 | µs |
| power-up without a reference, flag raised | | 0 | µs after reset release |
| lock after the missing reference arrives | | 38.242 | µs |

The logic bench (source RTL) ran 16 cases and every one passed, which gives 0 on the rows
logic_bench and calibration_fail. Among them, the loop locked 38.23 µs after reset release at divide
by 32 and 38.18 µs at divide by 33, a VCO step of ±0.5 % or ±3 % after lock dropped lock within 4.11
to 10.24 µs, and each of 32 slow references from 5.07 to 25.35 MHz ended in CAL_FAIL.

### Crossings

These figures come from the crossing bench on transistors. The core starts from a 0.1 fC kick with
the bias at its operating point, in band 0 at divide by 33 and bands 8 and 15 at divide by 32.

| figure | check | slow, cold | fast, hot | ss_cold_rclow | ff_hot_rchigh | unit |
|---|---|---|---|---|---|---|
| slowest start-up to 90 % of the settled swing | <= 40 | 17.42 | 10.85 | 10.34 | 22.36 | ns |
| tank swing in band 8 | >= 0.8 | 0.939 | 1.203 | 1.334 | 0.828 | V |
| largest duty error of ckp, ckn and ckdiv, bands 8 and 15 | <= 2 | 0.85 | 0.73 | 0.74 | 0.73 | % |
| divider periods that miss the ratio | 0 | 0 | 0 | 0 | 0 | |
| band 0 low end at vctl = vdd/2 | <= 3.17 | 2.8634 | 3.0647 | 3.1558 | 2.7939 | GHz |
| band 15 high end at vctl = vdd/2 | >= 3.33 | 3.4311 | 3.5819 | 3.6911 | 3.3227 | GHz |

The high end at ff_hot_rchigh misses 3.33 GHz, the specification's range_high at a crossing that the
sign-off corners do not cover. The VCO, divider and pump benches were also run at crossings outside
CI, as described in the project's document "Crossings of the specification's ranges", sections VCO
and buffer, Divider and Pump, on the trees of 1962bbf and 901f68f. The divider counts both ratios
over its whole chirp at every crossing. Kvp falls to 63.65 to 68.60 MHz/V at every slow, cold
crossing, below the 85 MHz/V of its design budget, and the band step at 3.2 GHz reaches 37.3 to
37.5 MHz at two fast, hot crossings against 37. The pump misses at the slow, cold crossings: its held
zero-charge skew is +5.75 to +6.42 ps with the resistors high and +48.0 to +51.4 ps with them low,
against ±1 ps, and on the filter it has no zero within ±20 ps. Its up switches drop 0.44 to 0.70 V
there. The loop's static phase error at those crossings is therefore not bounded by the sign-off
figures. These misses are listed in `signoff/pending`.

### Logic timing

These figures come from the flow bench, with the routed logic in OpenSTA and 5 % derates. The rows
take the worst of the two corners.

| figure | specification | slow (ss, 1.60 V, 100 °C) | fast (ff, 1.95 V, -40 °C) | unit |
|---|---|---|---|---|
| setup slack (setup_slack) | >= 0 | 0.295 | 2.551 | ns |
| hold slack (hold_slack) | >= 0 | 0.307 | 0.112 | ns |
| DRC violations, the kit's KLayout deck (flow_drc) | 0 | 0 | | |

The clocks are timed at clk_ref 100 MHz, clk_log 50 MHz, pclk 50 MHz and clk_div 117.6 MHz (8.5 ns,
3.7 GHz divided by 32, which the band search can reach). The routed logic has no LVS, because the
flow's own LVS step fails as installed.

## Power

In the CI run, the loop bench's figure covers every supply of korclk_analog (vdda and vddd) over the
ten-cycle transistor run, with the buffer and the 50 fF clock loads included. That run does not print
the split between vdda and vddd. The block figures below come from the vco and div benches of the
same run and are not parts of the loop's figure.

| supply | part | condition | tt | ss_hot | ff_cold | source, bench |
|---|---|---|---|---|---|---|
| vdda and vddd | korclk_analog, locked (power, specification at most 36 mW at tt and 3.3 GHz, buffer included) | divide by 33, 3.3 GHz | 14.67 | 12.51 | 16.10 | transistors, loop ten-cycle run |
| vdda and vddd | korclk_analog, locked | divide by 32, 3.2 GHz | 14.64 | 12.52 | 16.06 | transistors, loop ten-cycle run |
| vdda | oscillator core (pairs and tail) | band holding 3.2 GHz | 8.68 | 7.31 | 9.21 | transistors, vco |
| vdda | buffer (vco_buf) | band holding 3.2 GHz | 3.60 | 3.29 | 3.98 | transistors, vco |
| vddd | divider | divide by 33 at 3.3 GHz | 0.544 | 0.498 | 0.595 | transistors, div |

`make block-power` (`python3 benches/block_power.py CORNER`, tree of a8bfbcf, run outside CI at each
corner) puts every block on its own supply in two decks a ratio. One holds the oscillator and
divider at the band and code that give 3.2 or 3.3 GHz, the other the phase side with the reference
and divider at 100 MHz and zero skew. The figures are supply currents in µA, divide by 32 / 33. Their
sums agree with the loop bench's figures within 0.005 mW at every corner. The phase side runs at zero
skew rather than in the loop's dithering lock, so the detector's figure is indicative only.

| block | supply | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| bias (ib_vco and ib_cp included) | vdda | 274.2 / 274.2 | 261.3 / 261.3 | 293.3 / 293.3 |
| lf_prop (vmid divider) | vdda | 179.9 / 179.9 | 147.5 / 147.5 | 219.0 / 219.0 |
| vco_core | vdda | 4720 / 4695 | 4163 / 4110 | 4774 / 4765 |
| band_bank and fine_bank drivers, codes held | vdda | 0.07 / 0.07 | 1.09 / 1.44 | 0.03 / 0.02 |
| vco_buf | vdda | 2017 / 2080 | 1927 / 1988 | 2126 / 2188 |
| cp (replica, amplifier, idle buffer and dummies included) | vdda | 578.5 / 544.3 | 471.4 / 445.6 | 709.4 / 663.9 |
| bbpd | vdda | 1.71 / 1.71 | 1.74 / 1.74 | 1.78 / 1.78 |
| prescaler23 (extracted) | vddd | 155.1 / 161.7 | 147.9 / 154.0 | 161.3 / 169.4 |
| div2, four stages (extracted) | vddd | 98.7 / 98.9 | 95.9 / 96.1 | 101.9 / 102.2 |
| mc_logic | vddd | 12.7 / 18.2 | 12.5 / 18.1 | 13.0 / 18.6 |
| retime | vddd | 24.8 / 24.8 | 24.5 / 24.4 | 25.6 / 25.5 |
| pfd | vddd | 59.8 / 59.8 | 57.5 / 57.5 | 62.9 / 62.9 |
| det_driver, both | vddd | 9.5 / 9.5 | 9.2 / 9.2 | 9.8 / 9.8 |
| reference buffer (kit buf_1) | vddd | 1.24 / 1.24 | 1.19 / 1.19 | 1.29 / 1.29 |
| sum (mW) | | 14.643 / 14.671 | 12.522 / 12.511 | 16.065 / 16.105 |

The sum includes the loop bench's early-capture flop (about 1 µA). The prescaler's current in each
mode on its own is under Prescaler and first divide-by-2.

The logic draws 4.89 mW at the typical Liberty corner (25 °C, 1.80 V): 2.37 mW in the clock tree,
2.30 mW in the registers, 0.22 mW in the gates and 25 nW of leakage. The activity comes from a
zero-delay Icarus simulation of the routed netlist against the real-number analog model, locked at
divide by 32 with a 100 MHz reference and the bus idle, over a 20 µs window. OpenSTA reads that
activity with the routed parasitics (`signoff sim signoff/korclk.toml flow --corner tt` on the tree
of 1962bbf with the power steps of d74e30e). Glitches are not counted. Added to the loop's 14.67 mW
at tt and 3.3 GHz, korclk draws about 19.6 mW, against the specification's 36 mW.

## Area

| block | area | how it was obtained |
|---|---|---|
| prescaler23 | 83.471 µm² | drawn in Magic, signoff's area figure in the LVS check of `signoff run signoff/prescaler.toml` in the CI run |
| div2 (one of the four stages) | 27.331 µm² | drawn in Magic, the same run |
| korclk_logic, die | 368.16 µm by 368.16 µm | floorplan of the flow bench's run in the CI run, at 35 % core utilisation |
| korclk_logic, all instances | 128175.43 µm² | final report of the same run, fill cells included |
| korclk_logic, standard cells by class | sequential 25585.79, multi-input combinational 18104.86, timing-repair buffers 3907.50, clock buffers 3055.43, taps 2163.32, inverters 1129.83, clock inverters 885.85, antenna 7.51, fill 73335.33 µm² | the same report |
| korclk_logic after synthesis | 45393.54 µm² | Yosys, before placement and repair, the same run |

The analog blocks other than prescaler23 and div2 are not drawn. Their areas are estimates from
the cell netlists by `python3 benches/area.py` (tree of 8a311fd). Each device's footprint is the one
the kit's Magic generators draw. MOSFETs, poly resistors and kit standard cells are multiplied by
2.1 for routing and spacing, the ratio of drawn area to device footprints in prescaler23 (div2 gives
1.75), and MIM capacitors by 1.2. The coil is taken as a two-turn octagonal spiral in met5 sized to
the model's 1.0 nH and 1.8 Ω (195 µm across, a lower bound because skin effect calls for a wider
winding) with a 25 µm keep-out on each side.

| block | instances | devices | estimate (µm²) | drawn (µm²) |
|---|---|---|---|---|
| coil | 1 | 1 | 60234 | |
| band_bank | 1 | 137 | 4464 | |
| vco_core | 1 | 233 | 4340 | |
| fine_bank | 1 | 1280 | 3748 | |
| lf_prop | 1 | 6 | 3248 | |
| cp | 1 | 80 | 2967 | |
| bias | 1 | 25 | 1276 | |
| vco_buf | 1 | 16 | 850 | |
| varactor_prop | 1 | 26 | 421 | |
| pfd | 1 | 24 | 279 | |
| div2 | 4 | 44 | 131 | 109.3 |
| prescaler23 | 1 | 23 | 84 | 83.5 |
| retime | 1 | 26 | 69 | |
| mc_logic | 1 | 14 | 46 | |
| bbpd | 1 | 18 | 40 | |
| det_driver | 2 | 8 | 28 | |
| reference buffer (kit buf_1) | 1 | 1 | 8 | |
| korclk_analog | | 1962 | 82235 | 82213 with the drawn cells |

Without the coil the analog half comes to about 22000 µm².

## Prescaler and first divide-by-2

The loop divider starts with a true single-phase clock (TSPC) 2/3 prescaler, `prescaler23`, after
"Design and Analysis of Ultra Low Power True Single Phase Clock CMOS 2/3 Prescaler" (IEEE
Transactions on Circuits and Systems I, 2010), sections IV and VI. Its second flip-flop (DFF2)
toggles in both modes. The first flip-flop (DFF1) is powered through a PMOS header whose gate is the
modulus control mc, so DFF1 is off its supply while mc is high and the prescaler divides by 2. When
mc falls, the header raises DFF1's rail vh and the next cycle divides by 3. Four `div2` TSPC toggle
stages follow, and the first of them is clocked by the prescaler's qb at up to half the VCO
frequency. Both cells are drawn in Magic from the kit's device generators by
`layout/prescaler23.tcl` and `layout/div2.tcl`, with every wire placed in the script. In `signoff
run signoff/prescaler.toml` of the CI run, both passed Magic's DRC with no violation, and LVS
matched 23 devices and 6 ports in prescaler23 and 11 devices and 5 ports in div2.

### Ports

| cell | port | direction | supply | function |
|---|---|---|---|---|
| prescaler23 | ck | input | vddd | rail-to-rail clock from the VCO buffer's divider output, rising edge active |
| prescaler23 | mc | input | vddd | modulus control, high divides by 2 with DFF1 off, low divides by 3 |
| prescaler23 | q | output | vddd | DFF2's output |
| prescaler23 | qb | output | vddd | complement of q, clocks the first div2 and the retiming cell |
| prescaler23 | vddd, vssd | supply | | digital supply and ground |
| div2 | ck | input | vddd | clock, rising edge active |
| div2 | q, qb | output | vddd | divided output and its complement (qb is the earlier edge) |
| div2 | vddd, vssd | supply | | digital supply and ground |

### Characteristics

The figures below come from the extracted layouts (capacitance only) at the specification's three
corners. Divide by 33, the wake-up margin and the currents come from `signoff run
signoff/prescaler.toml` (bench pre, `python3 benches/pre.py`) in `.ci/run` on clean clones of
6753d5a and of 0f5ca77, which gave the same figures. Divide by 32 comes from `make pre-sweep` on
0f5ca77, whose cells are those of 6753d5a, and that run repeated the other figures exactly. The
clock comes from the VCO buffer driven by the weakest allowed tank swing (0.8 V differential behind
115 Ω), and the rest of the divider (three more div2 stages, mc_logic and the retiming cell, from
their schematics) is the load and drives mc.

| figure | tt | ss_hot | ff_cold | unit |
|---|---|---|---|---|
| highest input frequency counted right from 2.8 GHz, divide by 33 (prescaler_range, at least 3.6) | >= 4.394 | 4.254 | >= 4.394 | GHz |
| the same, divide by 32 | >= 4.394 | >= 4.394 | >= 4.394 | GHz |
| header wake-up margin, least over 2.8 to 3.6 GHz | 267.0 | 171.4 | 280.0 | ps |
| prescaler current, divide by 2 (DFF1 off its supply), 3.2 GHz | 132.9 | 127.8 | 137.3 | µA |
| prescaler current, divide by 2 (DFF1 off its supply), 3.3 GHz | 136.7 | 131.3 | 141.7 | µA |
| prescaler current, divide by 3, 3.2 GHz | 171.7 | 158.4 | 185.3 | µA |
| prescaler current, divide by 3, 3.3 GHz | 174.9 | 161.6 | 188.8 | µA |

A figure written ">=" is the top of the sweep (4.4 GHz), where the count was still right. The
wake-up margin is the time from vh reaching 90 % of vddd after mc falls to the clock edge at which
DFF1 takes q high. The currents are the prescaler's own supply with mc held, the first div2 on a
separate supply as its load, averaged over 20 ns.

| cell | drawn area (µm²) | wiring capacitance (fF) |
|---|---|---|
| prescaler23 | 83.471 | 20.0 |
| div2 | 27.331 | 7.0 |

![The two cells, prescaler23 left and div2 right (layout/plot_layout.py)](plots/prescaler_layout.png)

### Simulation of the drawn cells

The extraction of both cells was simulated at tt, ss_hot and ff_cold at both ratios by the `pre`
bench (divide by 32 through `make pre-sweep`), and by every bench of `signoff/korclk.toml` and
`signoff/crossings.toml` that holds them, which take the extraction in place of the schematic.
Mismatch, wire resistance and supply drop were not simulated, and the rest of the divider is
simulated from its schematic with estimated wire loads.

## What was simulated

| item | simulated as | where |
|---|---|---|
| every analog leaf cell | schematic with the kit's devices and estimated wire loads, at tt, ss_hot and ff_cold | vco, div, pump, spur, spe, model, loop, converge, sign and crossing benches |
| prescaler23 and div2 | Magic extraction, capacitance only, in every bench that holds them | vco, div, spur, model, loop, converge, sign, crossing and pre benches |
| both ratios | divide by 32 and 33 in the div, model and loop benches, divide by 33 in the pre bench | divide by 32 on the extraction through `make pre-sweep` |
| mismatch | 30 fixed-seed samples a corner of the PFD, pump, filter, detector, final drivers and bias, each unit drawn on its own | spe bench only |
| crossings | start-up, swing, duty, count and range ends at four crossings in CI | crossing bench |
| closed loop | the specification's two runs at every corner and ratio, which are the fitted settling run and ten cycles on transistors alone, started in lock | loop bench |
| step convergence | the fitted settling run on finer rulers until two give the same count, ff_cold, divide by 32 | converge bench |
| whole transistor loop | tt, divide by 32 only, outside CI | `make lock` |
| cold start, calibration, band hops, rate changes, reference loss, monitor windows and long runs | the real-number model with the real logic, parameters from the same corner's transistor benches | model bench, logic bench |
| bandwidth and peaking | the model at the locked loop's own detector noise, with small tones and a fit | model bench |
| jitter and phase noise | estimates from .noise and the impulse sensitivity function, never from a transient | model bench |
| logic | RTL in Icarus, a reset test that fails on any unknown output, and the routed netlist in OpenSTA | logic bench, `make rtl-test`, flow bench |

These were not simulated: the rest of the analog half as a layout, wire resistance, supply drop and
supply noise, the coil beyond its pi model, mismatch in the oscillator, divider and whole loop, the
routed logic at gate level in the loop (its power comes from a gate-level run against the model), and noise of the divider and buffer.

The bias block's start-up is simulated outside CI by `make bias-start` (tree of 80e654d), on the
bias with the filter, the VCO core's tail diode and the pump's reference diode. From a 20 ns supply
ramp both currents reach 99 % of their settled values in 0.09 to 0.12 µs at tt, ss_hot and ff_cold,
0.16 to 0.20 µs at ss, 1.71 V, -40 °C and 0.08 to 0.10 µs at ff, 1.71 V, 125 °C. From a step of en
1 µs after the supply they take 0.06 to 0.18 µs. In the other benches en is tied high.
