# Crossings of the specification's ranges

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

## Results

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

## VCO and divider

The VCO and divider benches were not run at the crossings. Each needs a header for the crossing in
signoff's form and one run of `benches/vco.py` (about 25 CPU-minutes) and `benches/div.py` (about 13
CPU-minutes) with the SIGNOFF_ variables set as above.
