#!/usr/bin/env python3
import math
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pump  # noqa: E402

F_REF = 100e6
F_TARGET = 3.2e9
SKEW_PS = 30.0
N_THERM = 255
MID_CODE = 128
DV_KVP = 0.05
OSC_STEP = 5e-12
OSC_SETTLE = 4e-9
KVP_SETTLE = 10e-9
OSC_MEASURE = 2e-9
SWITCH_SETTLE = 0.6e-9
SPUR_SETTLE_CYCLES = 8
SPUR_MEASURE_CYCLES = 5


def tone_amplitude(time, signal, frequency, start, cycles, points_per_cycle=256):
    """Peak amplitude of the component at frequency over a whole number of its cycles from start."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise pump.BenchError("tone_amplitude: time and signal must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise pump.BenchError("tone_amplitude: a value is not finite")
    stop = start + cycles / frequency
    if cycles < 1 or start < time[0] or stop > time[-1]:
        raise pump.BenchError("tone_amplitude: the window lies outside the data")
    count = int(cycles * points_per_cycle)
    grid = start + np.arange(count) / (frequency * points_per_cycle)
    samples = np.interp(grid, time, signal)
    phasor = np.sum(samples * np.exp(-2j * np.pi * frequency * (grid - start))) * 2 / count
    return float(abs(phasor))


def spur_dbc(kvp_hz_per_v, ripple_v, f_ref):
    """Sideband of narrowband FM from a ripple of peak ripple_v at f_ref on vctl."""
    if kvp_hz_per_v <= 0 or ripple_v <= 0 or f_ref <= 0:
        raise pump.BenchError("spur_dbc: Kvp, ripple and reference frequency must be positive")
    return 20 * math.log10(kvp_hz_per_v * ripple_v / (2 * f_ref))


def band_for(bands, freqs, target=F_TARGET):
    """Band whose frequency lies nearest target, taking 1/f^2 as linear in the band code between
    neighbouring measured bands. Bands and frequencies must both rise."""
    if len(bands) != len(freqs) or len(bands) < 2:
        raise pump.BenchError("band_for: bands and frequencies must be equal lists of two or more")
    if any(b <= a for a, b in zip(bands, bands[1:])) or any(g <= f for f, g in zip(freqs, freqs[1:])):
        raise pump.BenchError("band_for: bands and frequencies must both rise")
    inverse = [f ** -2 for f in freqs]
    position = np.interp(-(target ** -2), [-v for v in inverse], bands)
    return int(round(position))


def kvp_from_segments(f_first_low, f_high, f_last_low, step):
    """Gain from a low, high, low sequence of vctl steps of +-step about vmid."""
    gain = (f_high - 0.5 * (f_first_low + f_last_low)) / (2 * step)
    if not gain > 0:
        raise pump.BenchError(f"the oscillator's frequency does not rise with vctl ({gain / 1e6:.2f} MHz/V)")
    return gain


def frequency(time, differential, start, stop):
    edges = pump.crossings(time, differential, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 5:
        raise pump.BenchError(f"fewer than 5 oscillator periods between {start:.3e} and {stop:.3e} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def oscillator_deck(header, netlist, band_schedule, vctl_schedule, stop, data_file):
    """The VCO at mid fine code; band bits and vctl follow [(time, value), ...] schedules."""
    def steps(schedule, level):
        points = [f"0 {level(schedule[0][1])}"]
        for (_, before), (when, after) in zip(schedule, schedule[1:]):
            points.append(f"{when:.4e} {level(before)} {when + 30e-12:.4e} {level(after)}")
        return " ".join(points)

    lines = ["spur bench: oscillator",
             f".include {header}",
             f".include {netlist}",
             f".include {os.path.join(ROOT, 'cells', 'vco.spice')}",
             f".include {os.path.join(ROOT, 'cells', 'divider.spice')}",
             "",
             "Vsup vsup 0 {vdd}",
             "Vana vana 0 {vdd}",
             "Vdig vdig 0 {vdd}",
             "Xbias vana vmid ibv ibc vana 0 bias",
             "XMcp ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58",
             "Xlf vctlf vmid vana 0 lf_prop",
             f"Vctl vctl vmid pwl({steps(vctl_schedule, lambda v: f'{v:.4f}')})"]
    for bit in range(4):
        lines.append(f"Vb{bit} b{bit} 0 pwl({steps(band_schedule, lambda b, k=bit: '{vdd}' if (b >> k) & 1 else '0')})")
    for bit in range(N_THERM):
        lines.append(f"Vt{bit} t{bit} 0 {'{vdd}' if bit < MID_CODE else 0}")
    ports = " ".join(f"t{i}" for i in range(N_THERM))
    lines += ["Vdith dith 0 0",
              f"Xvco outp outn ckp ckn ckdiv vctl ibv b0 b1 b2 b3 {ports} dith vsup 0 vco",
              "Cckp ckp 0 50f",
              "Cckn ckn 0 50f",
              "Xdiv ckdiv vdig div divb vdig 0 divider",
              "Cdiv div 0 15f",
              "Cdivb divb 0 15f",
              "Ik outp outn pulse(0 1m 0 10p 10p 50p 1)",
              ".options method=trap",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "save v(outp) v(outn)",
              f"tran 1p {stop:.4e} 0 {OSC_STEP:.4e}",
              f"wrdata {data_file} v(outp) v(outn)",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def spur_deck(header, netlist, f_tank, swing, common, data_file):
    """PFD, pump and filter with the varactor, +30 ps then -30 ps of skew (ref leading first).
    The varactor's gates are driven in antiphase at the tank's own frequency, swing and common
    mode, so its capacitance at vctl is the one it shows in the running oscillator."""
    half = SPUR_SETTLE_CYCLES + SPUR_MEASURE_CYCLES
    skews = [SKEW_PS] * half + [-SKEW_PS] * half
    ref, div = [], []
    for cycle, skew in enumerate(skews):
        start = (cycle + 0.5) / F_REF
        for points, shift in ((ref, -skew * 0.5e-12), (div, skew * 0.5e-12)):
            rise = start + shift
            fall = rise + 0.5 / F_REF
            points.append(f"{rise:.6e} 0 {rise + pump.EDGE:.6e} {{vdd}} {fall:.6e} {{vdd}} {fall + pump.EDGE:.6e} 0")
    stop = (len(skews) + 0.5) / F_REF
    return f"""spur bench: pump ripple on the varactor
.include {header}
.include {netlist}

Vddd vddd 0 {{vdd}}
Vdda vdda 0 {{vdd}}
Vaux vaux 0 {{vdd}}
Ven en 0 {{vdd}}
Vr33 r33 0 0

* clocks
Vrefs refs 0 pwl(0 0 {' '.join(ref)})
Vdivs divs 0 pwl(0 0 {' '.join(div)})
Rrefs refs refi 50
Rdivs divs divi 50
Xbref refi 0 0 vaux vaux refb sky130_fd_sc_hd__buf_1
Xbdiv divi 0 0 vaux vaux divbuf sky130_fd_sc_hd__buf_1
Xdref refb ref vaux 0 det_driver
Xddiv divbuf div vaux 0 det_driver
Xbbpd ref div early vaux 0 bbpd

* pump and filter
Xpfd ref div en up upb dn dnb vddd 0 pfd
Xcp up upb dn dnb ib r33 vctl vdda 0 cp
Xbias en vmid ibvco ib vdda 0 bias
Rvco ibvco 0 5k
Xlf vctl vmid vdda 0 lf_prop

* varactor gates at the tank's swing
Vtp outp 0 sin({common:.4f} {swing:.4f} {f_tank:.6e})
Vtn outn 0 sin({common:.4f} {-swing:.4f} {f_tank:.6e})
Xvar outp outn vctl 0 varactor_prop

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vctl) v(ref)
tran 1p {stop:.6e} 0 {min(20e-12, 0.05 / f_tank):.4e}
wrdata {data_file} v(vctl) v(ref)
quit
.endc
.end
"""


def run(workdir, name, text):
    for suffix in (".sp", ".log", ".txt"):
        path = os.path.join(workdir, name + suffix)
        if os.path.exists(path):
            os.remove(path)
    with open(os.path.join(workdir, name + ".sp"), "w") as handle:
        handle.write(text)
    log = open(os.path.join(workdir, name + ".log"), "w")
    return subprocess.Popen(["ngspice", "-b", name + ".sp"], stdout=log, stderr=subprocess.STDOUT, cwd=workdir)


def finish(process, workdir, name, columns):
    code = process.wait()
    if code != 0:
        raise pump.BenchError(f"ngspice failed (exit {code}), see {workdir}/{name}.log")
    path = os.path.join(workdir, name + ".txt")
    if not os.path.exists(path):
        raise pump.BenchError(f"no output file {path}")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != columns or len(data) < 100:
        raise pump.BenchError(f"output file {path} has the wrong shape")
    return data


def bench():
    header, netlist, workdir = pump.environment()

    # band nearest the target, bands 0 and 15 in two runs at once
    # each band has its own run, because a band switch takes about 2 ns to settle, longer than a window
    stop = OSC_SETTLE + OSC_MEASURE
    runs = [(f"spur_band{band}", band) for band in (0, 15)]
    started = [(name, run(workdir, name, oscillator_deck(header, netlist, [(0, band)], [(0, 0.0)], stop,
                                                         name + ".txt"))) for name, band in runs]
    for _, process in started:
        process.wait()
    freqs = []
    for name, process in started:
        data = finish(process, workdir, name, 3)
        freqs.append(frequency(data[:, 0], data[:, 1] - data[:, 2], OSC_SETTLE, stop))
    band = band_for([0, 15], freqs)

    # Kvp, swing and common mode at that band
    # the tank still drifts after the warm-up, so vctl goes low, high and low again and the two low
    # segments are averaged to cancel a linear drift
    switch = KVP_SETTLE + OSC_MEASURE
    second = switch + SWITCH_SETTLE + OSC_MEASURE
    stop = second + SWITCH_SETTLE + OSC_MEASURE
    schedule = [(0, -DV_KVP), (switch, DV_KVP), (second, -DV_KVP)]
    text = oscillator_deck(header, netlist, [(0, band)], schedule, stop, "spur_kvp.txt")
    data = finish(run(workdir, "spur_kvp", text), workdir, "spur_kvp", 3)
    time, positive, negative = data.T
    differential = positive - negative
    f_first = frequency(time, differential, KVP_SETTLE, switch)
    f_plus = frequency(time, differential, switch + SWITCH_SETTLE, second)
    f_last = frequency(time, differential, second + SWITCH_SETTLE, stop)
    kvp = kvp_from_segments(f_first, f_plus, f_last, DV_KVP)
    window = (time >= KVP_SETTLE) & (time <= switch)
    swing = 0.5 * (positive[window].max() - positive[window].min())
    common = 0.5 * (positive[window].mean() + negative[window].mean())
    f_tank = 0.5 * (0.5 * (f_first + f_last) + f_plus)

    # ripple at both signs of the static phase error
    data = finish(run(workdir, "spur", spur_deck(header, netlist, f_tank, swing, common, "spur.txt")),
                  workdir, "spur", 3)
    time, vctl = data[:, 0], data[:, 1]
    half = SPUR_SETTLE_CYCLES + SPUR_MEASURE_CYCLES
    ripples = []
    for first in (SPUR_SETTLE_CYCLES, half + SPUR_SETTLE_CYCLES):
        ripples.append(tone_amplitude(time, vctl, F_REF, (first + 0.25) / F_REF, SPUR_MEASURE_CYCLES))
    spurs = [spur_dbc(kvp, ripple, F_REF) for ripple in ripples]
    return [("ref_spur_dbc", max(spurs), 2),
            ("ref_spur_lead_dbc", spurs[0], 2), ("ref_spur_lag_dbc", spurs[1], 2),
            ("ripple_lead_mv", ripples[0] * 1e3, 4), ("ripple_lag_mv", ripples[1] * 1e3, 4),
            ("kvp_mhz_per_v", kvp / 1e6, 2), ("kvp_f_ghz", f_tank / 1e9, 4), ("kvp_band", band, 0),
            ("tank_swing_v", swing, 3), ("tank_cm_v", common, 3)]


def main():
    try:
        figures = bench()
    except pump.BenchError as error:
        sys.exit(f"spur bench: {error}")
    for name, value, digits in figures:
        print(f"{name} = {value:.{digits}f}")


if __name__ == "__main__":
    main()
