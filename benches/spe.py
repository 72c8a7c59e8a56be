#!/usr/bin/env python3
import sys

import pump

# a 20 ps step keeps a sample near 25 s and moves the zero-charge skew by about 0.1 ps from 10 ps
MAX_STEP_PS = 20


def static_phase_error(low, high, zero):
    """The detector's balance is bounded by the far edge of its bracket."""
    if not low < high:
        raise pump.BenchError("static_phase_error: the bracket must have low < high")
    return max(abs(low), abs(high)) + abs(zero)


def main():
    try:
        header, netlist, workdir = pump.environment()
        skews, charges, decisions = pump.simulate(header, netlist, workdir, pump.COARSE_STEPS_PS,
                                                  MAX_STEP_PS, tag="spe")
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
