#!/usr/bin/env python3
import sys

import pump

# wide steps out to 100 ps put pump zeros of mismatch samples between two measured skews, and the
# fine ones near zero resolve the detector's bracket.
STEPS_PS = [0, 0.5, 1, 1.5, 2, 3, 4, 6, 8, 12, 20, 35, 60, 100]
WARM_CYCLES = 4

# the step is left to the truncation error with the charge tolerance at 0.1 fC (default 10 fC),
# which resolves the pump's pulses at about half the time of a fixed 20 ps step. Against a 2 ps step
# with reltol 1e-5 (tt, samples 2, 5, 6, 12 and 13) the bracket edges and the zero move by up to
# 0.63 ps; a 5 ps step with reltol 1e-5 stays within 0.13 ps at nine times the CPU.
MAX_STEP_PS = 200
OPTIONS = "chgtol=1e-16"


def static_phase_error(low, high, zero):
    """The detector's balance is bounded by the far edge of its bracket."""
    if not low < high:
        raise pump.BenchError("static_phase_error: the bracket must have low < high")
    return max(abs(low), abs(high)) + abs(zero)


def main():
    try:
        header, netlist, workdir = pump.environment()
        skews, charges, decisions = pump.simulate(header, netlist, workdir, STEPS_PS, MAX_STEP_PS, tag="spe",
                                                  options=OPTIONS, warm=WARM_CYCLES)
        zero, slope = pump.zero_skew(skews, charges)
        low, high = pump.bracket(skews, decisions)
        figure = static_phase_error(low, high, zero)
    except pump.BenchError as error:
        sys.exit(f"spe bench: {error}")
    print(f"spe_ps = {figure:.3f}")
    print(f"cp_zero_skew_ps = {zero:.3f}")
    print(f"cp_charge_slope_fc_per_ps = {slope:.4f}")
    print(f"bbpd_bracket_low_ps = {low:.3f}")
    print(f"bbpd_bracket_high_ps = {high:.3f}")


if __name__ == "__main__":
    main()
