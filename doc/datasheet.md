# korclk datasheet

The rest of the datasheet (ports of korclk_analog and korclk_logic, the register map, operating
conditions, the start-up sequence and the electrical characteristics of the whole PLL) is not
written yet and is listed in `signoff/pending`.

## Prescaler and first divide-by-2

The loop divider starts with a true single-phase clock (TSPC) 2/3 prescaler, `prescaler23`, after
"Design and Analysis of Ultra Low Power True Single Phase Clock CMOS 2/3 Prescaler" (IEEE
Transactions on Circuits and Systems I, 2010), sections IV and VI. Its second flip-flop (DFF2)
toggles in both modes. The first flip-flop (DFF1) is powered through a PMOS header whose gate is the
modulus control mc, so DFF1 is off its supply while mc is high and the prescaler divides by 2. When
mc falls, the header raises DFF1's rail vh and the next cycle divides by 3. Four `div2` TSPC toggle
stages follow, and the first of them is clocked by the prescaler's qb at up to half the VCO
frequency. Both cells are drawn in Magic from the kit's device generators by `layout/prescaler23.tcl`
and `layout/div2.tcl`, with every wire placed in the script.

### Ports

| cell | port | direction | supply | function |
|---|---|---|---|---|
| prescaler23 | ck | input | vddd | rail-to-rail clock from the VCO buffer's divider output, rising edge active |
| prescaler23 | mc | input | vddd | modulus control: high divides by 2 with DFF1 off, low divides by 3 |
| prescaler23 | q | output | vddd | DFF2's output |
| prescaler23 | qb | output | vddd | complement of q, clocks the first div2 and the retiming cell |
| prescaler23 | vddd, vssd | supply | | digital supply and ground |
| div2 | ck | input | vddd | clock, rising edge active |
| div2 | q, qb | output | vddd | divided output and its complement (qb is the earlier edge) |
| div2 | vddd, vssd | supply | | digital supply and ground |

### Characteristics

Figures from the extracted layouts (capacitance only) at the specification's three corners. Divide
by 33, the wake-up margin and the currents come from `.ci/run` on a clean clone of 6753d5a
(`signoff run signoff/prescaler.toml`), and divide by 32 from `make pre-sweep` on 0f5ca77, whose cells are those of 6753d5a,
which repeated the other figures exactly. The clock comes from the VCO buffer driven by the weakest
allowed tank swing (0.8 V differential behind 115 Ohm), and the rest of the divider (three more div2
stages, mc_logic and the retiming cell, from their schematics) is the load and drives mc.

| figure | tt | ss_hot | ff_cold | unit |
|---|---|---|---|---|
| highest input frequency counted right from 2.8 GHz, divide by 33 (row prescaler_range, at least 3.6) | >= 4.394 | 4.254 | >= 4.394 | GHz |
| the same, divide by 32 | >= 4.394 | >= 4.394 | >= 4.394 | GHz |
| header wake-up margin, least over 2.8 to 3.6 GHz | 267.0 | 171.4 | 280.0 | ps |
| prescaler current, divide by 2 (DFF1 off its supply), 3.2 GHz | 132.9 | 127.8 | 137.3 | uA |
| prescaler current, divide by 2 (DFF1 off its supply), 3.3 GHz | 136.7 | 131.3 | 141.7 | uA |
| prescaler current, divide by 3, 3.2 GHz | 171.7 | 158.4 | 185.3 | uA |
| prescaler current, divide by 3, 3.3 GHz | 174.9 | 161.6 | 188.8 | uA |

A figure written ">=" is the top of the sweep (4.4 GHz), where the count was still right. The
wake-up margin is the time from vh reaching 90 % of vddd after mc falls to the clock edge at which
DFF1 takes q high. The currents are the prescaler's own supply with mc held, the first div2 on a
separate supply as its load, averaged over 20 ns.

| cell | drawn area (um2) | wiring capacitance (fF) |
|---|---|---|
| prescaler23 | 83.471 | 20.0 |
| div2 | 27.331 | 7.0 |

![The two cells, prescaler23 left and div2 right (layout/plot_layout.py)](plots/prescaler_layout.png)

### What was simulated

The extraction of both cells was simulated at tt, ss_hot and ff_cold at both ratios by the `pre`
bench, and by the `div`, `loop` and `crossing` benches of `signoff/korclk.toml` and
`signoff/crossings.toml`, which take the extraction in place of the schematic. Mismatch, wire
resistance and supply drop were not simulated, and the rest of the divider is simulated from its
schematic with estimated wire loads.
