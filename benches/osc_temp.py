#!/usr/bin/env python3
"""Oscillator across the junction range: tail trimmed cold and run hot, drift of one band."""

import osc_start as start
from decks import bits, half, print_cost, run_bench, vdd
from antclk import measure, oscillator

COLD, HOT = -40, 125
RELEASE = 20e-9
VCTRL_STEP = 0.1
PROBE = 40e-9
READ = 10e-9
CONTROLLED_RANGE = 0.7


def probes():
    """VCTRL up by one step, then the next band up at that VCTRL."""
    upper = bits(start.BAND + 1, 4)
    band = [(f"vband{bit}", vdd * value) for bit, value in zip((3, 2, 1, 0), upper)]
    return [([("vctrl", start.VCTRL + VCTRL_STEP)], PROBE), (band, PROBE)]


def tank_frequency(times, values, stop):
    tank = values[f"v({start.TANK[0]})"] - values[f"v({start.TANK[1]})"]
    return measure.frequency(oscillator.cycle_edges(times, tank, stop - READ, stop))


def run(name, temperature, first_code, hold, both_ways):
    stop = hold + (start.HIGHEST_CODE - start.LOWEST_CODE + 1) * start.DWELL + start.STEADY
    stop += 2 * PROBE + 10e-9
    text = start.sequence_deck(stop, hold, start.DWELL, start.STEADY, temperature, first_code,
                               both_ways, probes())
    times, values, decisions, chosen, elapsed = start.run_sequence(name, text)
    steady_end = decisions[-1][0] + start.STEADY
    start.figures(f"{name}_", times, values, decisions, chosen, hold, steady_end)
    at_middle = tank_frequency(times, values, steady_end)
    at_step = tank_frequency(times, values, steady_end + PROBE)
    next_band = tank_frequency(times, values, steady_end + 2 * PROBE)
    kvco = (at_step - at_middle) / VCTRL_STEP
    band_step = next_band - at_step
    print(f"{name}_f_vctrl09_ghz = {at_middle / 1e9:.5f}")
    print(f"{name}_kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"{name}_band_step_mhz = {band_step / 1e6:.1f}")
    print_cost(name, times.size, elapsed)
    return chosen, decisions, at_middle, kvco, band_step


def main():
    cold_code, _, cold_f, cold_kvco, cold_step = run("cold", COLD, start.LOWEST_CODE, start.HOLD,
                                                     False)
    # The part warms up with the cold code; the tracker then moves one code at a time.
    _, decisions, hot_f, hot_kvco, hot_step = run("hot", HOT, cold_code, RELEASE, True)
    codes = [int(code) for _, code, *_ in decisions]
    print(f"hot_start_in_window = {int(decisions[0][2] < half and decisions[0][3] < half)}")
    print(f"hot_restore_codes = {len(set(codes)) - 1}")
    print("# hot codes visited: " + " ".join(str(code) for code in codes))

    # one band's drift and the largest step against the controlled range at the smaller Kvco
    drift = cold_f - hot_f
    kvco = min(abs(cold_kvco), abs(hot_kvco))
    step = max(abs(cold_step), abs(hot_step))
    print(f"drift_mhz = {drift / 1e6:.1f}")
    print(f"budget_need_mhz = {(step + abs(drift)) / 1e6:.1f}")
    print(f"budget_range_mhz = {CONTROLLED_RANGE * kvco / 1e6:.1f}")
    print(f"budget_margin_mhz = {(CONTROLLED_RANGE * kvco - step - abs(drift)) / 1e6:.1f}")
    measure.require_finite(drift=drift, kvco=kvco, step=step)


if __name__ == "__main__":
    run_bench("osc_temp", main)
