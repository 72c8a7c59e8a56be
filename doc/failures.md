# korclk: design failures, their causes and fixes

One line each: what failed, why, and what fixed it. Newest block groups last.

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
  clean clone): the loop still starts away from its lock point; the code walks down every cycle.
  Cause: the simulated VCO frequency depends on the deck's integration details: the same netlist at
  the same code gives 3.19973 GHz at a 6 ps step and 3.20267 GHz at 3 ps in the open-loop deck, and
  the loop deck (XSPICE bridges and d_cosim present) runs at about 3.2029 GHz in its warm-up. The
  preset taken from separate open-loop decks is therefore about 3 MHz (12 LSB) off in the loop deck.
  Fix, next: measure the divider's period in the loop deck's own warm-up and correct the preset
  there before the closed-loop run (one more warm-up run, about 5 % of the run's time).
- The sign run in the whole run (`make test`, clean clone) stopped on its own check: the up run's
  code left the window of units kept as drawn (preset +-12 LSB), since the loop locks about 12 LSB
  below the open-loop estimate. The traces give 85.9 % of the gap closed. Fix, next: the preset from
  the loop deck's warm-up, and a window that covers the path between preset and lock point.
- The sign run's first figure, the share of the 8 LSB offset taken back toward the open-loop estimate
  of the locked code, read 73.4 % (limit 75) although both runs converged: the loop balances 2.2 LSB
  above that estimate (the open-loop runs have no pump, PFD or detector activity). Fix: the figure is
  the share of the gap between the two runs that closes (101.2 % from the same traces); an inverted
  sign parts them.
- The behavioural VCO's phase node had no DC path: at the operating point its 1e15 Ohm leak turned the
  frequency offset into a huge voltage and the divider never toggled. Fix: `.ic` holds the phase at 0.
- The behavioural detector (XSPICE flip-flop behind adc_bridge) sees edges only at analogue time
  points: at 20 ps steps a 4.5 ps lag read either way, the code drifted and the settled error was
  4.5 ps. Fix: 5 ps steps in the behavioural loop (the transistor detector has no such quantisation).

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

## Pump group (pfd, cp, lf_prop, bbpd, bias)
- Bias start-up took 1.7 us: the enable device was a source follower near threshold. Fix: a diode
  from vgp with the enable switch sourced at vgn; 199 ns.
- The V/R amplifier's pass PMOS sat in triode (ib_cp -1.7 %). Fix: low-Vt pass device and loads; +0.3 %.
- Pump zero-charge skew of -145 ps: the idle PMOS switch opened before the out switch closed, and the
  charge on the tail's drain went to out. Fix: upb = inv(Q), up = inv(upb), so the out switches lead
  the idle switches on both edges.
- Pump switches starved (tail VSD 0.46 V) with regular-Vt switches near mid-rail. Fix: low-Vt switches.
- Poly-resistor tails in the replica amplifier moved the zero-charge skew by 59 ps (25 mV offset
  between idle and out). Fix: back to ib-mirrored MOS tails.
- dfrtp_2 flops, or dfrbp_1 with Q_N, made the skew worse (+35 / -120 ps). Kept dfrtp_1.
- The first detector, a StrongARM sampler clocked by ref with data div/divb, balanced at +32.5 ps at
  tt: a sampler decides some 30 ps after its clock edge. Fix: a symmetric sense-amplifier arbiter in
  which ref and div each clock their own half (first rising edge wins); balance -0.16 ps at all three
  corners (benches/bbpd_tt.sp).
- The arbiter's first keeper PMOS, gated by oa with its drain on early, coupled early's swing back to
  oa: about 0.3 ps of memory of the last decision. Fix: isolating inverters before the set/reset.
- Set PMOS sourced from the opposite half could not overpower the keeper in time (the loser sagged to
  1.3 V). Fix: inverters driving NMOS set/reset.
- An inverter powered from the other half conducted during precharge and held oa at 0.36 V. Dropped.
- The pump's zero-charge skew was first measured at 80-90 ns, before its replica loop settled: -3.1 ps
  reported, about -43 ps after 200 ns. Cause: the up window runs late (a 400 ps rise on the idle
  switch's gate) and the replica loop has two low poles and rings with each cycle's charge.
  Fixed in round three (below).
- NMOS switches on the up current had too little gate drive (source near vctl): -70 fC a cycle. Dropped.
- Round three, all-PMOS steering: the down switch (|VGS| 0.9 V) passed about 5 uA/um and starved the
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
  a trim): -0.01 ps at tt, -1.08 ps at ss_hot and +1.44 ps at ff_cold (benches/pfd_cp_tt.sp and its
  corner copies), so the corners stay on the pending list.
- The idle buffer's offset was -5 mV with an NMOS input and -3.5 mV with a PMOS input and 4/1
  mirror. Fix: 2/1 mirror (about 0.04 mV).

## Divider (prescaler23, div2, mc_logic, retime)
- MC settled too late: stage 1 was clocked on the prescaler's q with M10 pulling q1 straight to ground
  (as drawn in "Design and Analysis of Ultra Low Power True Single Phase Clock CMOS 2/3 Prescaler",
  section VI), leaving MC one VCO period: 356 ps at ss_hot against 303 ps at 3.3 GHz. Fix: stage 1
  clocked on qb, M10 in DFF1's clocked foot; the window became (T/2, 2T - wake-up).
- Retiming on qb2 had -13 ps setup margin at 3.6 GHz ss_hot (two divide-by-2 delays plus R1's).
  Fix: retime R1 on qb1; margin 149 ps (DR-9).
- `wrdata char_$&k.txt` in an ngspice control loop is not expanded. Fix: the loop written out.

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
