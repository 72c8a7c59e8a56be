#!/usr/bin/env python3
"""Loop equations: the hybrid loop's linear phase-domain model, used to set Icp, R, C2, Kvp and Ki.

Proportional path (pump into R to vmid with C2): a phase error theta (rad at the reference) gives a mean
pump current Icp*theta/(2*pi), a control voltage through Z(s) = R/(1 + s*R*C2), and a frequency Kvp*v:

    Lp(s) = Icp * R * Kvp / (N * s * (1 + s*R*C2))                 crossover wc = Icp*R*Kvp/N

Integral path: the bang-bang detector, linearised with Gaussian timing noise sigma_t, gives
Kbb = sqrt(2/pi)/sigma_t decisions per second of error; one decision a reference cycle moves the code by
Ki LSB of df_lsb Hz each:

    Li(s) = Kbb * Ki * df_lsb / (N * s^2)                          zero wz = Kbb*Ki*df_lsb/(Icp*R*Kvp)

Closed loop H = L/(1+L). The -3 dB point and peaking are read from |H| on a log grid, because the
-3 dB point, not the crossover, is the figure judged. The discrete-time step of a 50 ps start, with the
proportional path alone, gives the settling estimate: each reference cycle removes a share a = wc/f_ref
of the error.
"""
import math
import os
import re

import numpy as np

REGS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "rtl", "regs.sv")
LOGIC = os.path.join(os.path.dirname(REGS), "korclk_logic.sv")


def tracking_ki_shift(path=REGS):
    """ki_trk's reset value in the register file: the tracking gear's Ki is 2^-value LSB a decision."""
    with open(path) as f:
        found = re.findall(r"\bki_trk_p\s*<=\s*4'd(\d+)\s*;", f.read())
    if not found:
        raise ValueError(f"{path}: no reset value for ki_trk_p")
    return int(found[0])


def fraction_bits(path=LOGIC):
    """The integral accumulator's fraction width F, as korclk_logic sets it."""
    with open(path) as f:
        found = re.findall(r"\blocalparam\s+int\s+F\s*=\s*(\d+)\s*;", f.read())
    if len(found) != 1:
        raise ValueError(f"{path}: expected one 'localparam int F = N;', found {len(found)}")
    return int(found[0])


def filter_r(params):
    """Resistance of the proportional path in the model's parameters: R to vmid plus vmid's own source
    resistance (the bias divider, 2.5 kOhm with 4 pF at tt), which carries the same current. One pole
    at (R + Rmid) C2 stands for the two; its impedance is within 4 % of theirs up to 5 MHz."""
    return params["r_ohm"] + params["rmid_ohm"]


PLAN = dict(icp=450e-6, r=10e3, c2=1.5e-12, kvp=100e6, df_lsb=0.25e6, sigma_t=1.4e-12, f_ref=100e6)


def loop(n, icp, r, c2, kvp, df_lsb, ki, sigma_t, f_ref):
    s = 2j * math.pi * np.logspace(4, 9, 4000)
    lp = icp * r * kvp / (n * s * (1 + s * r * c2))
    kbb = math.sqrt(2 / math.pi) / sigma_t
    li = kbb * ki * df_lsb / (n * s * s)
    h = (lp + li) / (1 + lp + li)
    mag = 20 * np.log10(np.abs(h))
    f = np.abs(s) / (2 * math.pi)
    f3 = f[np.argmax(mag < -3.0)]
    return dict(fc_mhz=icp * r * kvp / n / (2 * math.pi) / 1e6,
                f3db_mhz=f3 / 1e6, peaking_db=max(0.0, float(mag.max())),
                fz_khz=kbb * ki * df_lsb / (icp * r * kvp) / (2 * math.pi) / 1e3,
                pole_mhz=1 / (2 * math.pi * r * c2) / 1e6)


def settle_cycles(n, icp, r, kvp, f_ref, start_ps=50.0, band_ps=5.0):
    """Reference cycles for a start error to fall inside the band, proportional path alone."""
    a = icp * r * kvp / n / f_ref          # share of the error removed each cycle (wc * T_ref)
    return math.ceil(math.log(band_ps / start_ps) / math.log(1 - a))


if __name__ == "__main__":
    for n, scale in ((32, 1.0), (33, 0.94)):
        p = dict(PLAN, icp=PLAN["icp"] * scale)
        for k in (tracking_ki_shift(), 3):
            res = loop(n, p["icp"], p["r"], p["c2"], p["kvp"], p["df_lsb"], 2.0 ** -k, p["sigma_t"], p["f_ref"])
            print(f"N={n} Icp={p['icp']*1e6:.0f} uA Ki=2^-{k}: " + ", ".join(f"{a}={b:.3g}" for a, b in res.items()))
        print(f"N={n}: settling from 50 ps to 5 ps, proportional path: {settle_cycles(n, p['icp'], p['r'], p['kvp'], p['f_ref'])} cycles")
