# korclk

korclk is a 3.2/3.3 GHz hybrid LC PLL in SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 125 °C): the
transmit clock IP of a serial link running 6.4 and 6.6 Gb/s half-rate, with a built-in frequency and
lock monitor. A 100 MHz reference divided by 32 or 33 gives 3.200 or 3.300 GHz. A tri-state PFD and
a current-steering charge pump into a resistor to mid-rail form the proportional path on a varactor;
a sense-amplifier bang-bang detector feeds a digital integral path (accumulator and first-order
delta-sigma modulator) on a 255-unit thermometer fine bank; a 4-bit MIM band bank sets the range of
a complementary cross-coupled LC oscillator. The divider is a TSPC 2/3 prescaler with a PMOS header
on its first flip-flop, four TSPC divide-by-2 stages and cascade retiming. The analog blocks are
transistor-level SPICE on the kit's devices; the logic is synthesisable SystemVerilog.

This is the first closed loop (the analog blocks as first-cut transistors, the integral path as RTL).
What is not met or not built yet is listed, with its reason, in `signoff/pending`.

## Block diagram

```
ref 100 MHz ──┬──────────────► PFD ──► CP ──► vctl ── R to vmid ∥ C2 ──► proportional varactor ─┐
              │                 ▲                                                               │
              ├──► BBPD ─early──┼──► integral.sv @ ref/2: Σ(2 decisions)·Ki ─► accumulator 8.10 ─┬─► 255-unit thermometer ─► fine bank
              │      ▲          │                                           first-order DSM ────┴─► 1 dither unit ─────► fine bank
              │      │          │     band (4 bits, from the logic) ──────────────────────────────────► 4-bit MIM band bank
              │      div ◄── cascade retime ◄── 4 × TSPC ÷2 ◄── TSPC 2/3 (MC) ◄── ckdiv ◄── vco_buf ◄── LC core + coil (pi model)
              │                                                                     └──► ckp / ckn (3.2/3.3 GHz, rail to rail)
              └──► monitor (not built yet)
```

Files: one block a file in `cells/` (leaf cells: bias, coil, vco_core, varactor_prop, band_bank,
fine_bank, vco_buf, prescaler23, div2, mc_logic, retime, pfd, cp, lf_prop, bbpd; levels above:
vco.spice, divider.spice, korclk_analog.spice), benches in `benches/`, the integral path in
`rtl/integral.sv` with its bench in `tb/`, the loop runs in `model/run.py`, the sign-off
configuration in `signoff/`.

## Results

Figures from `make test` (`signoff run signoff/korclk.toml`, every bench at every corner), run by
`.ci/run` on a clean clone on 2026-12-21, unless a row says otherwise. tt = 1.8 V, 27 °C; ss_hot = 1.71 V, 125 °C, resistors and capacitors high;
ff_cold = 1.89 V, -40 °C, low. Pending = in `signoff/pending`, with its reason.

| row or figure | limit | tt | ss_hot | ff_cold | bench | state |
|---|---|---|---|---|---|---|
| VCO coverage low (GHz) | <= 3.17 | 2.989 | 2.828 | 3.146 | vco | met |
| VCO coverage high (GHz) | >= 3.33 | 3.584 | 3.423 | 3.743 | vco | met |
| band overlap (% of a step) | >= 30 | 82.2 | 54.3 | 120.2 | vco | met |
| fine LSB (MHz) | 0.25 +-15 % (budget) | 0.237 | 0.244 | 0.259 | vco | met |
| Kvp at vmid, 3.2 GHz (MHz/V) | 100 +-15 % (budget) | 109.0 | 117.8 | 112.8 | vco | ss_hot pending |
| core / buffer power (mW) | <= 12 / <= 10 (budget) | 6.90 / 3.12 | 4.44 / 1.90 | 7.92 / 3.56 | vco | met |
| tank swing (V differential peak) | >= 0.8 at ss_hot (budget) | 1.155 | 0.720 | 1.285 | vco | ss_hot pending |
| band step at 3.2 GHz (MHz) | <= 37 (budget) | 33.3 | 38.8 | 28.8 | vco | ss_hot pending |
| ckp duty (%) | 50 +-2 (budget) | 49.1 | 46.4 | 48.2 | vco | ss_hot pending |
| divider range, both ratios (GHz) | <= 2.8 to >= 3.6 | 2.70-3.70 | 2.70-3.70 | 2.70-3.70 | div | met (the bench's whole span) |
| smallest retiming margin (ps) | >= 50 (DR-9) | 236.9 | 149.4 | 205.9 | div | met |
| divider power at 3.3 GHz (mW) | <= 3 (budget) | 0.46 | 0.43 | 0.50 | div | met |
| loop settling from 50 ps (cycles), divide by 32 / 33 | <= 40 | 10 / 18 | 18 / 21 | 13 / 14 | loop | met |
| loop locked, settled phase error (ps), divide by 32 / 33 | for information | -37.9 / -49.2 | -9.2 / -10.1 | -57.8 / -59.8 | loop | see note |
| power, every supply, locked (mW), divide by 32 / 33 | <= 36 at tt, 3.3 GHz | 11.42 / 11.47 | 9.34 / 9.47 | 12.95 / 12.98 | loop | met |
| Icp*R, divide by 32 (V) | 4.5 +-10 % (budget, DR-1) | 4.53 | 4.29 | 4.78 | loop (DC run of bias, cp, lf_prop) | met |
| integral sign: gap closed (%) | >= 75 (project row) | 85.9 from the traces; the run stops on its window check | - | - | sign | pending |
| pump zero-charge skew (ps) | <= 1 (budget, DR-8) | -0.01 | -1.08 | +1.44 | `ngspice -b benches/pfd_cp_tt.sp` (corner copies) | corners pending |
| detector balance point (ps) | within 2 of the pump's | -0.16 | -0.16 | -0.16 | `ngspice -b benches/bbpd_tt.sp` (corner copies) | met |
| jitter, spur, static phase error, bandwidth, peaking, monitor, logic, flow rows | see limits | - | - | - | not built yet | pending |

Note on the settled phase error: every loop run locks and settles, but about 10 LSB away from its
lock point, so the proportional path holds a static error that the tracking gear removes only slowly.
The preset code comes from separate open-loop runs, and the simulated VCO frequency differs between
those decks and the loop deck by about 3 MHz (trapezoidal integration error depends on the deck's
time steps: 3.1997 GHz at 6 ps against 3.2027 GHz at 3 ps). The next step measures the preset in the
loop deck's own warm-up (docs/failures.md).

The loop's equations (`python3 model/loop_params.py`, plan numbers, divide by 32): crossover 2.24
MHz, closed-loop -3 dB 3.05 MHz, peaking 0.58 dB; the behavioural loop (`python3 model/run.py behav`)
settles from 50 ps in 13 cycles (divide by 32) and 14 (divide by 33).


## Set-up and use

korclk needs the sign-off command `signoff` (this machine's tested sign-off tool), ngspice 45 with
XSPICE d_cosim, Icarus Verilog, Python 3 with numpy (and matplotlib for plots), and the SKY130 kit
under `$PDK_ROOT`. Every make target checks these first. `pip install -r requirements.txt` installs
the Python packages.

- `make lock`: the transistor loop at tt (`signoff sim signoff/korclk.toml loop --corner tt`, both
  ratios), then `docs/plots/lock_tt.png`: phase error, vctl and fine code against reference cycles
  for divide by 32.
- `make test`: the integral path's Icarus bench, then `signoff run signoff/korclk.toml` (every bench
  at every corner), then `signoff/pending`; it prints its wall time. CI (`.ci/run`) runs it.
- `make rtl-test`: the integral path's Icarus bench alone.
- `python3 model/run.py behav`: the same loop run on the behavioural analog half
  (`model/behav_analog.spice`), which set the loop's numbers before the transistors existed;
  `python3 model/loop_params.py`: the loop's equations.

Only a last line of **SIGNOFF PASS** from `signoff run` is signed off. SIGNOFF OPEN means that every
failing item is on the pending list, which is not a sign-off.

## How the loop run works

`model/run.py loop` (signoff bench `loop`) reads `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` at each
corner and ratio. Short open-loop runs of the same netlist (pump off, no reference) find the band
whose fine range holds N × 100 MHz and the fine code, with its fraction, that gives it at vctl = vmid:
the state the band search and the integral path reach. Every run starts the oscillator with a 2 mA,
100 ps current pulse across the tank. A warm-up run of 60 ns without reference finds the
divider's edges; the reference's first edge is placed 50 ps ahead of a divider edge. The closed-loop
run then lasts 160 reference cycles, with rtl/integral.sv running inside ngspice through d_cosim
(Icarus) in its tracking gear (Ki = 2^-8 LSB a decision) and the delta-sigma modulator running.
Settling counts the cycles until the phase error stays within 5 ps of the mean of the last 50 cycles
(DR-8). Power is every supply over the last 50 cycles, printed only when the run locked.

Simulation time: the fine bank's 256 units are over half the loop's devices. In each run, the units
whose bit holds still throughout are merged, per side and state, into one device with m = count (an
exact reduction: parallel identical devices on the same nodes); the units within 3 LSB of the preset
code and the dither unit stay as drawn, and the run fails if the code leaves that window.

## Design notes: where the first cut departs from the plan

- **Detector.** The plan's detector was a StrongARM sense amplifier clocked by ref with data div/divb.
  Built that way it balanced at +32.5 ps (a sampler decides some 30 ps after its clock edge). The
  detector is a symmetric sense-amplifier arbiter: ref and div each clock their own half of a
  StrongARM-type latch, the first rising edge wins, and the circuit maps onto itself when ref and div
  swap, so its balance point is -0.16 ps at tt, ss_hot and ff_cold (benches/bbpd_tt.sp and its corner
  copies). divb is kept as a port and no longer loaded.
- **Pump.** Both currents are steered by identical low-Vt NMOS switches (m = 9 copies of the replica's
  device), driven by make-before-break NAND pairs from the PFD's kit flip-flops; a resistor gives the
  replica loop one dominant pole. The down driver is sized 0.93 of the up driver to cancel the
  switches' unequal channel-charge split: zero-charge skew -0.01 ps at tt, -1.08 ps at ss_hot and
  +1.44 ps at ff_cold (`ngspice -b benches/pfd_cp_tt.sp` and corner copies). The corners exceed the
  1 ps budget and are on the pending list; PFD and pump have 109 MOS, over their share.
- **Fine bank.** One MOS varactor per unit, units alternating between the tank's two sides, bits
  driven straight from the logic's outputs: the per-unit drivers of the plan are not in the first cut
  (pending `fine_bank_unit_drivers`), to keep the loop run's device count down.
- **Bias.** The VCO buffer is self-biased, so the beta multiplier feeds the VCO tail (100 uA) and the
  pump (vmid/Rref, 50 uA, Rref of the filter resistor's type) only.
