#!/usr/bin/env python3
"""Oscillator phase noise at one corner, estimated from the ISF and .noise."""

import numpy as np

from decks import HELD_CODE, env, print_cost, run_bench, run_dir, vdd
from antclk import measure, noise


def slug(name):
    return name.replace(" ", "_")


def main():
    runner = noise.Runner(run_dir, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd)

    settled = noise.settle(runner, HELD_CODE.get(env.get("SIGNOFF_PROCESS", "")))
    point, choice = settled.point, settled.choice
    print(f"osc_provisional_itail = {settled.provisional}")
    for band, frequency in sorted(choice.at_middle.items()):
        print(f"# band {band}: {frequency / 1e9:.4f} GHz at {noise.VCTRL_MIDDLE:g} V")
    for band, lock in sorted(choice.locks.items()):
        levels = ", ".join(f"{frequency / 1e9:.4f} GHz at {level:g} V"
                           for level, frequency in sorted(choice.curves[band].items()))
        print(f"# band {band}: {levels}; lock VCTRL {lock:.3f} V")
    low, high = settled.window
    print(f"# VGB window {low:.4f} to {high:.4f} V")
    for code, tail in sorted(settled.tails.items()):
        print(f"# band {point.band}, tail code {code}: VGB {tail.vgb:.4f} V, "
              f"swing {tail.swing:.4f} V")
    print(f"osc_itail = {point.itail}")
    print(f"osc_itail_in_window = {int(settled.in_window)}")
    print(f"osc_band = {point.band}")
    print(f"osc_band_ghz_at_0v9 = {choice.at_middle[point.band] / 1e9:.4f}")
    print(f"osc_vctrl_v = {point.vctrl:.3f}")
    for node, value in point.state.items():
        print(f"osc_{node.split('.')[-1]}_v = {value:.4f}")

    result = noise.oscillator_phase_noise(run_dir, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                          point, runner=runner)
    offset = noise.REPORT_OFFSET
    total = result.at(offset)
    fom = noise.figure_of_merit(total, result.f0, offset, result.power)
    measure.require_finite(pn_1mhz_dbc=total, fom_db=fom)
    print(f"f0_ghz = {result.f0 / 1e9:.4f}")
    print(f"swing_v = {result.swing:.4f}")
    print(f"power_mw = {result.power * 1e3:.3f}")
    print(f"pn_1mhz_dbc = {total:.2f}")
    print(f"pn_100khz_dbc = {result.at(1e5):.2f}")
    print(f"pn_10mhz_dbc = {result.at(1e7):.2f}")
    print(f"fom_db = {fom:.2f}")
    for group, values in result.by_group.items():
        print(f"pn_1mhz_{slug(group)}_dbc = {result.at(offset, values):.2f}")
        print(f"pn_1mhz_{slug(group)}_white_dbc = "
              f"{result.at(offset, result.white_by_group[group]):.2f}")
    for name, values in result.by_source.items():
        print(f"pn_1mhz_source_{slug(name)}_dbc = {result.at(offset, values):.2f}")
    for node, (rms, dc) in result.gamma.items():
        print(f"isf_{node}_gamma_rms = {rms:.4f}")
        print(f"isf_{node}_gamma_dc = {dc:.4f}")
    for node, ratio in result.reached.items():
        print(f"isf_{node}_reached_share = {ratio:.3f}")
        print(f"isf_{node}_time_constant_ns = {result.time_constants[node] * 1e9:.1f}")
    for node, values in result.holding.items():
        for name, value in values.items():
            print(f"isf_{node}_{name} = {value:.4g}")

    columns = [result.offsets, result.total, *result.by_group.values()]
    header = "offset_hz,total_dbc_hz," + ",".join(f"{slug(g)}_dbc_hz" for g in result.by_group)
    np.savetxt(run_dir / "phase_noise.csv", np.column_stack(columns), header=header,
               delimiter=",", comments="", fmt="%.6g")

    for name, (steps, seconds) in result.cost.items():
        if name == "noise":
            print(f"noise_analyses = {steps}")
            print(f"noise_seconds = {seconds:.1f}")
        else:
            print_cost(name, steps, seconds)


if __name__ == "__main__":
    run_bench("osc_noise", main)
