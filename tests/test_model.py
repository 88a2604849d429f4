import math
import re
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

from antclk import model
from antclk.model import (TRACK_CENTRE, Controls, Params, ParamsError, Plant, Track, VgbTable,
                          load_params)

CASES = Path(__file__).parent / "cases"

# A second-order loop: C2 negligible and the delays short, so that
# wn = sqrt(Icp Kvco / (N C1)) = 1.7678e6 rad/s and zeta = R C1 wn / 2 = 0.8839.
ICP, KVCO, RATIO, R, C1 = 100e-6, 100e6, 32, 10e3, 100e-12
WN = math.sqrt(ICP * KVCO / (RATIO * C1))
ZETA = R * C1 * WN / 2


def vgb_line(values, settle_s=50e-9, temperature_c=27.0):
    """One table with every code measured, as a straight line would give."""
    return [VgbTable(band=7, temperature_c=temperature_c, codes=list(range(16)),
                     vgb_v=list(values), settle_codes=[0], settle_s=[settle_s])]


def known_loop(itail_vgb_v=None, vgb_settle_s=50e-9, **changes):
    f_ref = 10e9
    grid = [0.4 + 0.05 * k for k in range(21)]
    line = [RATIO * f_ref + KVCO * (v - 0.9) for v in grid]
    values = dict(
        corner="known", temperature_c=27.0, vdd=1.8, f_ref=f_ref, ratio=RATIO,
        pump_vctrl_v=[0.0, 1.8], pump_up_a=[ICP, ICP], pump_down_a=[ICP, ICP], hold_vctrl_v=0.9,
        r_ohm=R, c1_f=C1, c2_f=1e-18, oscillator_input_f=0.0,
        band=7, tuning_vctrl_v=grid, tuning_bands=[7], tuning_f_hz=[line],
        band_vctrl_v=0.9, band_f_hz=[RATIO * f_ref + 40e6 * (7 - b) for b in range(16)],
        drift_hz_per_c=-0.2e6, divider_delay_s=1e-12, reset_overlap_s=10e-12,
        lock_win_delay_s=0.5e-9, vlo_v=0.6, vmid_v=0.9, vhi_v=1.2,
        vgb_tables=vgb_line(itail_vgb_v or [1.2] * 16, vgb_settle_s),
        vgb_v_per_c=-2e-3, vgb_low_v=1.0, vgb_high_v=1.3, duty_mid_pct=50.0,
        duty_pct_per_code=-0.05, comparator_offset_pct=0.3,
    )
    values.update(changes)
    return Params(**values)


def test_bandwidth_of_a_known_loop():
    # closed-loop -3 dB of a second-order type-II loop
    a = 1 + 2 * ZETA ** 2
    expected = WN * math.sqrt(a + math.sqrt(a ** 2 + 1)) / (2 * math.pi)
    assert expected == pytest.approx(648.5e3, rel=1e-3)
    assert model.bandwidth_hz(known_loop()) == pytest.approx(expected, rel=0.01)


def test_phase_margin_of_a_known_loop():
    x2 = 2 * ZETA ** 2 + math.sqrt(4 * ZETA ** 4 + 1)
    expected = math.degrees(math.atan(2 * ZETA * math.sqrt(x2)))
    assert expected == pytest.approx(73.0, abs=0.1)
    assert model.phase_margin_deg(known_loop()) == pytest.approx(expected, abs=0.3)


def test_sampling_delay_costs_margin():
    slow = known_loop(f_ref=125e6, tuning_f_hz=[[32 * 125e6 + KVCO * (v - 0.9)
                                                 for v in known_loop().tuning_vctrl_v]],
                      divider_delay_s=1.5e-9)
    crossing = WN * math.sqrt(2 * ZETA ** 2 + math.sqrt(4 * ZETA ** 4 + 1))
    lost = math.degrees(crossing * (4e-9 + 1.5e-9))
    assert model.phase_margin_deg(known_loop()) - model.phase_margin_deg(slow) == \
        pytest.approx(lost, abs=0.3)


def test_reference_noise_integrates_over_the_noise_bandwidth():
    # one-sided noise bandwidth (wn / 2)(zeta + 1 / (4 zeta)), less the 10 kHz below the band
    grid = list(np.logspace(3, 9, 121))
    tiny = [1e-40] * len(grid)
    params = known_loop(noise_frequency_hz=grid, oscillator_noise_dbc_hz=[-400.0] * len(grid),
                        pump_noise_a2_hz=tiny, filter_noise_v2_hz=tiny,
                        reference_noise_s2_hz=[1e-30] * len(grid))
    bandwidth = WN / 2 * (ZETA + 1 / (4 * ZETA)) - 10e3
    jitter, shares = model.jitter_s(params)
    assert jitter == pytest.approx(math.sqrt(1e-30 * bandwidth), rel=0.02)
    assert shares["reference"] == pytest.approx(1.0)


def test_oscillator_noise_is_two_sided_sidebands_in_time():
    # L(f) = -130 dBc/Hz everywhere; far above the loop S_x = 2 10^(L/10) / (2 pi f0)^2
    grid = list(np.logspace(3, 9, 121))
    tiny = [1e-40] * len(grid)
    params = known_loop(noise_frequency_hz=grid, oscillator_noise_dbc_hz=[-130.0] * len(grid),
                        pump_noise_a2_hz=tiny, filter_noise_v2_hz=tiny, reference_noise_s2_hz=tiny)
    jitter, _ = model.jitter_s(params)
    expected = math.sqrt(2e-13 * 100e6) / (2 * math.pi * params.f_target)
    assert jitter == pytest.approx(expected, rel=0.03)


def test_jitter_needs_every_source():
    grid = list(np.logspace(3, 9, 121))
    params = known_loop(noise_frequency_hz=grid, reference_noise_s2_hz=[1e-30] * len(grid))
    with pytest.raises(ValueError, match="oscillator, pump, filter"):
        model.jitter_s(params)


def test_late_feedback_charges_the_filter_by_icp_times_the_delay():
    params = known_loop(f_ref=125e6, tuning_f_hz=[[4e9 + KVCO * (v - 0.9)
                                                   for v in known_loop().tuning_vctrl_v]],
                        c2_f=1e-12, divider_delay_s=0.6e-9)
    plant = Plant(params)
    plant.start_in_lock(0.9, 300e-12)
    before = params.c2_total_f * plant.vctrl + params.c1_f * plant.zero
    seen = plant.cycle(Controls(band=7, hold_vctrl=False, hold_vgb=False))
    after = params.c2_total_f * plant.vctrl + params.c1_f * plant.zero
    assert seen.phase_error_s == pytest.approx(300e-12, abs=1e-15)
    assert after - before == pytest.approx(ICP * 300e-12, rel=1e-3)
    assert plant.vctrl > 0.9


def test_early_feedback_discharges_and_the_step_decays():
    params = load_params(CASES / "params_tt.toml")
    errors = model.step_response(params, params.lock_vctrl(), 0.6e-9, 40)
    assert errors[0] == pytest.approx(-0.6e-9, abs=1e-13)
    assert np.all(np.diff(np.abs(errors[:20])) < 0)
    assert 0.3 < 1 - errors[10] / errors[0] < 0.9
    assert abs(errors[-1]) < 0.1e-9


def four_ghz_loop():
    # held at 0.9 V the tank runs at 4 GHz, so FB's period is 8 ns
    return known_loop(f_ref=125e6, tuning_f_hz=[[4e9 + KVCO * (v - 0.9)
                                                 for v in known_loop().tuning_vctrl_v]])


def test_feedback_edges_follow_the_oscillator_period():
    params = four_ghz_loop()
    plant = Plant(params)
    plant.start_in_lock(0.95, 1e-9)
    controls = Controls(band=7, hold_vctrl=True, hold_vgb=False)
    plant.ref_present = False
    rises, falls = [], []
    for k in range(4):
        seen = plant.cycle(controls)
        rises += [k * 8e-9 + t for t in seen.fb_edges]
        falls += [k * 8e-9 + t for t in seen.fb_falls]
    assert np.diff(rises) == pytest.approx([8e-9] * (len(rises) - 1), rel=1e-9)
    assert falls[0] - rises[0] == pytest.approx(4e-9, rel=1e-6)


def test_lost_reference_costs_one_feedback_period_of_down_current():
    params = four_ghz_loop()
    plant = Plant(params)
    plant.start_in_lock(0.9, 1e-9)
    controls = Controls(band=7, hold_vctrl=False, hold_vgb=False)
    plant.ref_present = False
    for _ in range(12):
        plant.cycle(controls)
    # the first FB rise sets DN, the second one fires the watch
    assert plant.watch and not plant.down
    assert (0.9 - plant.vctrl) * C1 == pytest.approx(ICP * 8e-9, rel=0.02)
    held = plant.vctrl
    for _ in range(4):
        plant.cycle(controls)
    assert plant.vctrl == pytest.approx(held, abs=1e-9)

    # REF back: the watch lets go on REF's first low level, and UP charges again
    plant.ref_present = True
    plant.cycle(controls)
    assert not plant.watch
    before = plant.vctrl
    for _ in range(3):
        plant.cycle(controls)
    assert plant.vctrl > before


def test_pump_stops_at_the_rails():
    params = known_loop(pump_vctrl_v=[0.4, 1.4])
    assert params.pump_currents(0.9) == (ICP, ICP)
    assert params.pump_currents(0.2) == pytest.approx((ICP, ICP / 2))
    assert params.pump_currents(0.0) == (ICP, 0.0)
    assert params.pump_currents(1.8) == (0.0, ICP)

    # DN left on with no FB edges to stop it: VCTRL settles towards ground, never below it
    plant = Plant(params)
    plant.controls = Controls(band=7, hold_vctrl=False, hold_vgb=False)
    plant.vctrl = plant.zero = 0.5
    plant.down = True
    for _ in range(40000):
        plant._advance(Plant.PUMP_SEGMENT)
    assert 0.0 <= plant.vctrl < 0.05


def test_monitor_and_window_flags():
    params = load_params(CASES / "params_tt.toml")
    plant = Plant(params)
    plant.start_in_lock(1.0, 0.0)
    seen = plant.cycle(Controls(band=params.band, hold_vctrl=False, hold_vgb=False, itail=3))
    assert (seen.vlo, seen.vmid, seen.vhi) == (True, True, False)
    assert not seen.lock_win
    plant.start_in_lock(1.0, 2e-9)
    assert plant.cycle(Controls(band=params.band, hold_vctrl=False, hold_vgb=False)).lock_win


def test_comparator_follows_chop_and_code():
    params = known_loop(comparator_offset_pct=0.0)
    plant = Plant(params)
    high_code = Controls(band=7, en=True, duty_code=50)
    assert plant.cycle(high_code).cmp is False
    high_code.chop = True
    assert plant.cycle(high_code).cmp is True


def test_vgb_follows_its_slope_from_the_sets_temperature():
    # 1.2 V at 27 C and -2 mV/C: 1.004 V at 125 C and 1.334 V at -40 C
    params = known_loop(itail_vgb_v=[1.2 - 0.05 * code for code in range(16)], vgb_settle_s=1e-11)
    assert params.vgb(2) == pytest.approx(1.1)
    assert params.vgb(0, 125.0) == pytest.approx(1.004)
    assert params.vgb(0, -40.0) == pytest.approx(1.334)
    controls = Controls(band=7, hold_vctrl=False, hold_vgb=False, itail=0)
    hot, cold = Plant(params, temperature=125.0), Plant(params, temperature=-40.0)
    for _ in range(20):
        hot_seen, cold_seen = hot.cycle(controls), cold.cycle(controls)
    assert hot_seen.vgb == pytest.approx(1.004, abs=1e-6)
    assert (hot_seen.vgb_lo, hot_seen.vgb_hi) == (False, False)
    assert cold_seen.vgb == pytest.approx(1.334, abs=1e-6)
    assert cold_seen.vgb_hi


def banded_loop(**changes):
    """The known loop at 125 MHz with bands 40 MHz apart, band 7 on 4 GHz at 0.9 V."""
    grid = known_loop().tuning_vctrl_v
    values = dict(f_ref=125e6, tuning_f_hz=[[4e9 + KVCO * (v - 0.9) for v in grid]],
                  band_f_hz=[4e9 + 40e6 * (7 - b) for b in range(16)])
    values.update(changes)
    return known_loop(**values)


@pytest.mark.parametrize("start, end, shift", [(-40.0, 125.0, 0.33), (125.0, -40.0, -0.33)])
def test_band_kept_at_one_end_moves_by_the_drift_at_the_other(start, end, shift):
    # -0.2 MHz/C over 165 C at 100 MHz/V is 0.33 V, upwards when the part warms
    params = banded_loop()
    band, vctrl = model.band_across_temperature(params, start, end)
    assert vctrl - params.lock_vctrl(band, start) == pytest.approx(shift, abs=1e-3)
    assert 0.6 <= params.lock_vctrl(band, start) <= 1.2


def test_band_across_temperature_is_nan_where_the_search_fails():
    band, vctrl = model.band_across_temperature(banded_loop(f_ref=140e6), 27.0, 125.0)
    assert math.isnan(vctrl)


# The low-gain set's search raises CAL_FAIL at 125 C on this design's sets (the monitor's
# window against the band step, listed in signoff/pending as test-lock-hot-low-gain).
LOW_GAIN_MISS = pytest.mark.xfail(reason="CAL_FAIL on the low-gain set at 125 C", strict=False)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff",
                                    pytest.param("high_cap_low_kvco", marks=LOW_GAIN_MISS)])
def test_committed_sets_lock(corner):
    params = load_params(CASES / f"params_{corner}.toml")
    result = model.lock_time_us(params)
    assert not result.cal_fail
    assert result.lock_us < 20


def test_save_and_load_round_trip(tmp_path):
    params = load_params(CASES / "params_ff.toml")
    path = tmp_path / "params.toml"
    params.save(path, "round trip")
    assert asdict(load_params(path)) == asdict(params)


def write_changed(tmp_path, change):
    text = (CASES / "params_tt.toml").read_text()
    path = tmp_path / "garbled.toml"
    path.write_text(change(text))
    return path


def set_key(key, value):
    """Replace one key's line ahead of the VGB tables, or drop it when value is None."""
    def change(text):
        head, tables = (text, "") if "[[vgb_tables]]" not in text else \
            text.split("[[vgb_tables]]", 1)
        line = f"{key} = {value}\n" if value is not None else ""
        changed, count = re.subn(rf"^{key} = .*\n", line, head, flags=re.MULTILINE)
        assert count == 1
        return changed + ("[[vgb_tables]]" + tables if tables else "")
    return change


def vgb_sections(text):
    """The text before the first [[vgb_tables]] and each table's text, in order."""
    parts = re.split(r"^(?=\[\[vgb_tables\]\]\n)", text, flags=re.MULTILINE)
    assert len(parts) >= 2
    return parts[0], parts[1:]


def set_table_key(key, value):
    """Replace one key's line in the first VGB table, or drop it when value is None."""
    def change(text):
        head, tables = vgb_sections(text)
        line = f"{key} = {value}\n" if value is not None else ""
        tables[0], count = re.subn(rf"^{key} = .*\n", line, tables[0], flags=re.MULTILINE)
        assert count == 1
        return head + "".join(tables)
    return change


def drop_tables(text):
    return vgb_sections(text)[0]


def doubled_table(text):
    head, tables = vgb_sections(text)
    return head + "".join(tables) + "\n" + tables[0]


@pytest.mark.parametrize("change, message", [
    (set_key("r_ohm", None), "missing keys"),
    (set_key("r_ohm", '"16k"'), "r_ohm"),
    (set_key("c1_f", "-3e-11"), "c1_f"),
    (set_key("band", "15"), "preset band"),
    (set_key("vlo_v", "0.95"), "VLO, VMID, VHI"),
    (set_key("ratio", "32\nkvco = 1.0"), "unknown keys"),
    (set_key("tuning_vctrl_v", "[0.45, 0.4, 0.5]"), "tuning_vctrl_v"),
    (set_key("band_f_hz", "[4e9, 4e9]"), "band_f_hz"),
    (set_key("corner", "= tt"), "cannot read"),
    (set_key("vgb_v_per_c", '"-1.5m"'), "vgb_v_per_c"),
    (set_key("vgb_v_per_c", "nan"), "vgb_v_per_c"),
    (set_key("drift_hz_per_c", '"-0.4M"'), "drift_hz_per_c"),
    (set_key("drift_hz_per_c", "nan"), "drift_hz_per_c"),
    (set_table_key("codes", "[5]"), "two or more measured codes"),
    (set_table_key("codes", "[5, 4]"), "codes must increase"),
    (set_table_key("codes", "[15, 16]"), "tail codes 0 to 15"),
    (set_table_key("vgb_v", "[1.2]"), "vgb_v must hold"),
    (set_table_key("vgb_v", '["1.2", "1.1"]'), "vgb_v must be a list of numbers"),
    (set_table_key("vgb_v", "[1.2, nan]"), "vgb_v must be a list of numbers"),
    (set_table_key("settle_codes", "[]"), "settle_codes needs"),
    (lambda text: set_table_key("settle_s", "[-1e-7]")(set_table_key("settle_codes", "[4]")(text)),
     "settle_s must be positive"),
    (set_table_key("settle_codes", "[4, 5, 6, 7]"), "settle_s must hold"),
    (set_table_key("settle_s", None), "must hold exactly"),
    (set_table_key("band", "16"), "band code"),
    (set_table_key("temperature_c", '"hot"'), "temperature_c must be a number"),
    (drop_tables, "no \\[\\[vgb_tables\\]\\]"),
    (doubled_table, "two tables at one temperature"),
])
def test_garbled_params_fail(tmp_path, change, message):
    with pytest.raises(ParamsError, match=message):
        load_params(write_changed(tmp_path, change))


def test_missing_params_file_fails(tmp_path):
    with pytest.raises(ParamsError, match="cannot read"):
        load_params(tmp_path / "absent.toml")


# Parameters from block runs

def filter_impedance(frequency, r, c1, c2):
    s = 2j * np.pi * np.asarray(frequency)
    return 1 / (s * c2 + 1 / (r + 1 / (s * c1)))


def test_filter_values_from_impedance():
    frequency = np.logspace(3, 10, 141)
    impedance = filter_impedance(frequency, 16e3, 30e-12, 1e-12)
    values = model.filter_from_impedance(frequency, impedance)
    assert values == pytest.approx((16e3, 30e-12, 1e-12), rel=1e-4)


def test_filter_values_keep_c1_and_c2_apart():
    frequency = np.logspace(3, 10, 141)
    r, c1, c2 = model.filter_from_impedance(frequency,
                                            filter_impedance(frequency, 8e3, 2e-12, 40e-12))
    assert (r, c1, c2) == pytest.approx((8e3, 2e-12, 40e-12), rel=1e-4)


def test_filter_values_reject_a_plain_capacitor_and_garbage():
    frequency = np.logspace(3, 10, 141)
    capacitor = 1 / (2j * np.pi * frequency * 31e-12)
    with pytest.raises(ParamsError):
        model.filter_from_impedance(frequency, capacitor)
    garbled = filter_impedance(frequency, 16e3, 30e-12, 1e-12)
    garbled[40] = np.nan
    with pytest.raises(ParamsError, match="finite"):
        model.filter_from_impedance(frequency, garbled)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_pump_currents_from_three_skews(order):
    up, down, charge, overlap = 190e-6, 198e-6, 2.4e-15, 0.38e-9
    skews = np.array([1e-9, -1e-9, 0.0])[list(order)]
    widths = [[overlap + max(skew, 0), overlap + max(-skew, 0)] for skew in skews]
    charges = [up * w_up - down * w_down + charge for w_up, w_down in widths]
    assert model.pump_from_pulses(widths, charges) == pytest.approx((up, down, charge), rel=1e-9)


def test_pump_currents_need_three_distinct_skews():
    widths = [[1.38e-9, 0.38e-9]] * 3
    with pytest.raises(ParamsError, match="independent"):
        model.pump_from_pulses(widths, [1e-13] * 3)
    with pytest.raises(ParamsError, match="three skews"):
        model.pump_from_pulses(widths[:2], [1e-13] * 2)


def test_timing_density_folds_white_noise_above_half_the_reference():
    frequency = np.linspace(1e3, 1e9, 100001)
    density = model.sampled_timing_density(frequency, np.full(frequency.size, 4e-18), 2e10, 125e6)
    below = 4e-18 / 4e20
    # the band from 62.5 MHz to 1 GHz folds onto the 62.5 MHz below it
    assert density[0] == pytest.approx(below * (1 + (1e9 - 62.5e6) / 62.5e6), rel=1e-3)
    assert density[-1] == pytest.approx(below)
    with pytest.raises(ParamsError):
        model.sampled_timing_density(frequency[:10], np.ones(10), 1.0, 125e6)


def test_departure_is_the_largest_difference_in_either_order():
    model_run = [-600e-12, -500e-12, -300e-12, -100e-12]
    transistor = [-600e-12, -470e-12, -320e-12]
    assert model.departure_pct(model_run, transistor, 0.6e-9) == pytest.approx(5.0)
    assert model.departure_pct(transistor + [0.0], model_run[:3], -0.6e-9) == pytest.approx(5.0)


def test_departure_needs_the_whole_run():
    with pytest.raises(ValueError, match="covers 2"):
        model.departure_pct([0.0, 1.0], [0.0, 1.0, 2.0], 1.0)
    with pytest.raises(ValueError, match="not numbers"):
        model.departure_pct([0.0, math.nan], [0.0, 1.0], 1.0)


@pytest.mark.parametrize("runs", [((1.2, 27.0), (1.6, 127.0)), ((1.6, 127.0), (1.2, 27.0))])
def test_temperature_slope_from_two_runs_in_either_order(runs):
    (value, temperature), (other, other_temperature) = runs
    assert model.temperature_slope(value, temperature, other, other_temperature) == \
        pytest.approx(4e-3)
    assert model.temperature_slope(1.6, -40.0, 1.2, 125.0) == pytest.approx(-0.4 / 165)


@pytest.mark.parametrize("runs", [(1.2, 27.0, 1.6, 27.0), (1.2, 27.0, math.nan, 125.0),
                                  (1.2, 27.0, "1.6", 125.0)])
def test_temperature_slope_needs_two_temperatures_and_numbers(runs):
    with pytest.raises(ParamsError, match="temperature slope"):
        model.temperature_slope(*runs)


def test_gated_white_pump_noise_keeps_its_share_of_the_period():
    # a flat density S gated for a share d of the period leaves d S, referred by Icp f_ref
    grid = list(np.logspace(3, 11, 161))
    tiny = [1e-40] * len(grid)
    params = known_loop(noise_frequency_hz=grid, oscillator_noise_dbc_hz=[-400.0] * len(grid),
                        pump_noise_a2_hz=[1e-20] * len(grid), filter_noise_v2_hz=tiny,
                        reference_noise_s2_hz=tiny, reset_overlap_s=10e-12)
    share = 10e-12 * params.f_ref
    bandwidth = WN / 2 * (ZETA + 1 / (4 * ZETA)) - 10e3
    expected = math.sqrt(share * 1e-20 / (ICP * params.f_ref) ** 2 * bandwidth)
    jitter, shares = model.jitter_s(params)
    assert jitter == pytest.approx(expected, rel=0.02)
    assert shares["pump"] == pytest.approx(1.0)


# TRACK

def tracked_loop(tau_s=1e-6):
    # 10 MHz a code about the centre, straight through the measured codes
    track = Track(codes=[0, 1, 8, 16, 24, 30, 31],
                  offset_hz=[-160e6, -150e6, -80e6, 0.0, 80e6, 140e6, 150e6], tau_s=tau_s)
    return known_loop(f_ref=125e6, track=track,
                      tuning_f_hz=[[4e9 + KVCO * (v - 0.9) for v in known_loop().tuning_vctrl_v]])


def held_frequency(plant, controls, cycles):
    for _ in range(cycles):
        seen = plant.cycle(controls)
    return seen.frequency_hz


def test_track_step_slews_through_its_rc():
    # one code up through 1 us: 10 MHz (1 - 1/e) after a tau and 10 MHz (1 - e^-3) after three
    params = tracked_loop()
    plant = Plant(params)
    controls = Controls(band=7, hold_vctrl=True, hold_vgb=False, track=16, track_set=False)
    base = held_frequency(plant, controls, 2)
    controls.track = 17
    # the offset read in a cycle is the one from its start, 125 cycles a tau
    assert held_frequency(plant, controls, 126) - base == pytest.approx(6.3212e6, rel=1e-3)
    assert held_frequency(plant, controls, 250) - base == pytest.approx(9.5021e6, rel=1e-3)


def test_track_set_bypasses_the_rc_and_code_up_is_frequency_up():
    params = tracked_loop()
    plant = Plant(params)
    controls = Controls(band=7, hold_vctrl=True, hold_vgb=False, track=16)
    base = held_frequency(plant, controls, 2)
    controls.track = 22
    assert held_frequency(plant, controls, 1) - base == pytest.approx(60e6, rel=1e-9)
    controls.track = 10
    assert held_frequency(plant, controls, 1) - base == pytest.approx(-60e6, rel=1e-9)
    controls.track = 31
    assert held_frequency(plant, controls, 1) - base == pytest.approx(150e6, rel=1e-9)


class MonitorPlant:
    """Monitors held by the test, for the sequencer's TRACK rule alone."""

    ref_frequency_hz = 125e6

    def __init__(self, vlo, vhi):
        self.vlo, self.vhi = vlo, vhi
        self.seen = []

    def cycle(self, controls):
        self.seen.append((controls.track, controls.track_set))
        return model.Observations([], [], False, self.vlo, True, self.vhi, False, False, False,
                                  0.0, 0.9, 4e9, 1.2)


@pytest.mark.parametrize("vlo, vhi, step", [(True, True, 1), (False, False, -1),
                                            (True, False, 0)])
def test_track_steps_toward_vmid_after_a_window_then_waits_32_windows(vlo, vhi, step):
    window = model.Sequencer.TRACK_WINDOW
    sequencer = model.Sequencer(MonitorPlant(vlo, vhi))
    sequencer.tracking = True
    sequencer.run(window - 1)
    assert sequencer.controls.track == 16
    sequencer.run(1)
    assert sequencer.controls.track == 16 + step
    sequencer.run(32 * window)
    assert sequencer.controls.track == 16 + step
    sequencer.run(window)
    assert sequencer.controls.track == 16 + 2 * step
    assert not sequencer.drift


@pytest.mark.parametrize("vlo, vhi, end", [(True, True, 31), (False, False, 0)])
def test_track_raises_drift_only_past_an_end_code(vlo, vhi, end):
    # 15 steps up or 16 down, the first after one window and each next 33 windows later
    window = model.Sequencer.TRACK_WINDOW
    sequencer = model.Sequencer(MonitorPlant(vlo, vhi))
    sequencer.tracking = True
    sequencer.run((1 + 33 * (abs(end - 16) - 1)) * window)
    assert sequencer.controls.track == end and not sequencer.drift
    sequencer.run(32 * window)
    assert not sequencer.drift
    sequencer.run(window)
    assert sequencer.controls.track == end and sequencer.drift


def test_track_does_not_step_before_lock():
    sequencer = model.Sequencer(MonitorPlant(True, True))
    sequencer.run(40 * model.Sequencer.TRACK_WINDOW)
    assert sequencer.controls.track == 16 and sequencer.controls.track_set


def test_track_held_at_the_centre_through_the_search():
    params = load_params(CASES / "params_tt.toml")
    plant = Plant(params, temperature=-40.0)
    seen = []
    cycle = plant.cycle

    def record(controls):
        observed = cycle(controls)
        seen.append((controls.track, controls.track_set, observed.vlo and not observed.vhi))
        return observed

    plant.cycle = record
    sequencer = model.Sequencer(plant)
    result = sequencer.sequence()
    assert not result.cal_fail
    search = seen[:round(result.lock_us * 1e-6 * params.f_ref)]
    assert any(not inside for _, _, inside in search)
    assert all(track == 16 and track_set for track, track_set, _ in search)
    assert not sequencer.controls.track_set


class TailPlant:
    """VGB settling first-order toward a table of settled values, for the sequencer's walk alone;
    the window is 1.0 to 1.3 V."""

    ref_frequency_hz = 125e6

    def __init__(self, table, settle_s, vgb=1.8):
        self.table, self.settle_s, self.vgb = table, settle_s, vgb
        self.codes, self.lowest = [], vgb

    def cycle(self, controls):
        target = self.table[controls.itail]
        self.vgb = target + (self.vgb - target) * math.exp(-1 / (self.ref_frequency_hz * self.settle_s))
        self.codes.append(controls.itail)
        self.lowest = min(self.lowest, self.vgb)
        return model.Observations([], [], False, True, True, False, self.vgb < 1.0, self.vgb > 1.3,
                                  False, 0.0, 0.9, 4e9, self.vgb)


def walked(table, settle_s):
    plant = TailPlant(table, settle_s)
    sequencer = model.Sequencer(plant)
    sequencer.controls.hold_vgb = False
    inside = sequencer.walk()
    return inside, sequencer.controls.itail, plant


@pytest.mark.parametrize("settle_s", [50e-9, 0.55e-6])
def test_walk_keeps_the_lowest_code_not_above_the_window(settle_s):
    # 1.75 V less 0.1 V a code: code 5 is the first at or under 1.3 V, at 1.25 V
    inside, code, plant = walked([1.75 - 0.1 * c for c in range(16)], settle_s)
    assert inside and code == 5
    assert plant.lowest >= 1.0
    if settle_s > 0.5e-6:
        # at one short dwell a code VGB lags, and the walk passes code 5 before it reads below
        assert max(plant.codes) > 5


def test_walk_ends_a_long_settling_time_after_its_last_code():
    # the last code kept must be held for the whole wait before the walk ends
    _, code, plant = walked([1.75 - 0.1 * c for c in range(16)], 50e-9)
    held = next(k for k, c in enumerate(reversed(plant.codes)) if c != code)
    assert held >= model.Sequencer.TAIL_WAIT


def test_walk_gives_back_a_code_that_settles_below_the_window():
    # code 1 at 1.35 V is above the window and code 2 at 0.95 V below it
    inside, code, plant = walked([1.75 - 0.4 * c for c in range(16)], 50e-9)
    assert not inside and code == 1


@pytest.mark.parametrize("table, end", [([1.5] * 16, 15), ([0.9] * 16, 0)])
def test_walk_stops_at_an_end_code_outside_the_window(table, end):
    inside, code, _ = walked(table, 50e-9)
    assert not inside and code == end


@pytest.mark.parametrize("corner", ["tt", "ss", "ff", "high_cap_low_kvco"])
def test_walk_wait_covers_three_settling_times(corner):
    settle_s = load_params(CASES / f"params_{corner}.toml").slowest_vgb_settle_s
    assert model.Sequencer.TAIL_WAIT / 125e6 >= 3 * settle_s


@pytest.mark.parametrize("corner", ["tt", "ss", "ff", "high_cap_low_kvco"])
def test_track_wait_covers_three_time_constants(corner):
    # a step arrives only after about three time constants; deciding again sooner winds up
    track = load_params(CASES / f"params_{corner}.toml").track
    wait = model.Sequencer.TRACK_WAIT_WINDOWS * model.Sequencer.TRACK_WINDOW / 125e6
    assert wait >= 3 * track.tau_s


def test_set_without_track_runs_at_the_centre_code_only():
    params = four_ghz_loop()
    plant = Plant(params)
    controls = Controls(band=7, hold_vctrl=True, hold_vgb=False, track=16, track_set=False)
    plant.cycle(controls)
    controls.track = 17
    with pytest.raises(ParamsError, match="no \\[track\\] table"):
        plant.cycle(controls)


def set_track(line):
    """Replace one line of the [track] table, or drop the table when line is None."""
    def change(text):
        head, table = text.split("[track]\n")
        if line is None:
            return head
        key = line.split(" = ")[0]
        changed, count = re.subn(rf"^{key} = .*\n", line + "\n", table, flags=re.MULTILINE)
        return head + "[track]\n" + (changed if count else table + line + "\n")
    return change


@pytest.mark.parametrize("change, message", [
    (set_track(None), "no \\[track\\] table"),
    (set_track("codes = [0, 1, 8, 24, 16, 30, 31]"), "track.codes"),
    (set_track("codes = [0, 1, 8, 16, 24, 30]"), "0 to 31"),
    (set_track("codes = [0, 4, 8, 12, 15]"), "0 to 31"),
    (set_track("codes = [0, 1, 8, 12, 24, 30, 31]"), "centre code 16"),
    (set_track("offset_hz = [110e6, 103e6, 57e6, 0.0, -57e6, -97e6, -103e6]"), "track.offset_hz"),
    (set_track("offset_hz = [-110e6, -103e6, -57e6, 1e6, 57e6, 97e6, 103e6]"), "0 at the centre"),
    (set_track("offset_hz = [-110e6, -103e6, -57e6, 0.0, 57e6, 97e6]"), "track.offset_hz"),
    (set_track("tau_s = -5e-6"), "tau_s"),
    (set_track('tau_s = "5u"'), "tau_s"),
    (set_track("step_hz = 9e6"), "exactly"),
])
def test_garbled_track_table_fails(tmp_path, change, message):
    with pytest.raises(ParamsError, match=message):
        load_params(write_changed(tmp_path, change))


OSC_LOG = """trial code 3: vgb 1.2
track_offset_c0_mhz = -112.4
track_offset_c1_mhz = -105.5
track_offset_c8_mhz = -58.25
track_offset_c24_mhz = 57.5
track_offset_c30_mhz = 99
track_offset_c31_mhz = 105.75
track_step_mhz = 7.2
track_tau_us = 5.5
"""


def test_track_table_from_the_oscillator_run():
    track = model.track_from_osc(OSC_LOG)
    assert track.codes == [0, 1, 8, 16, 24, 30, 31]
    assert track.offset_hz == pytest.approx([-112.4e6, -105.5e6, -58.25e6, 0.0, 57.5e6, 99e6,
                                             105.75e6])
    assert track.tau_s == pytest.approx(5.5e-6)
    assert track.offset(TRACK_CENTRE + 4) == pytest.approx(28.75e6)


@pytest.mark.parametrize("log, message", [
    (OSC_LOG.replace("track_tau_us = 5.5\n", ""), "no track_tau_us"),
    (OSC_LOG.replace("track_offset_c30_mhz = 99\n", ""), "no track_offset_c30_mhz"),
    (OSC_LOG.replace("= 57.5", "= nan57"), "track_offset_c24_mhz"),
    (OSC_LOG.replace("-112.4", "112.4").replace("-105.5", "105.5"), "track.offset_hz"),
])
def test_track_table_from_a_broken_oscillator_run_fails(log, message):
    with pytest.raises(ParamsError, match=message):
        model.track_from_osc(log)


def state_line(temperature, code, vgb, settle_ns, band=11):
    return (f"# vgb_state band={band} temp={temperature} code={code} from=top vgb_v={vgb} "
            f"settle_ns={settle_ns} amplitude_v=0.6012 frequency_ghz=4.0123 conduction_pct=40.12 "
            "envelope_pct=0.123 pair_vdg_v=1.901 pair_vds_v=1.502 bank_vdg_v=1.201 "
            "bank_vds_v=1.101 varactor_oxide_v=1.301 thick_varactor_oxide_v=1.401 window=in")


OSC_TEMP_LOG = "\n".join([
    "cold_f_vctrl09_ghz = 4.0815",
    state_line(-40, 1, 1.5123, 210.5),
    state_line(-40, 2, 1.1123, "nan"),
    state_line(125, 5, 1.4004, 303.0),
    state_line(125, 6, 1.0652, 79.0),
    state_line(125, 4, 1.6502, 150.0),
    "drift_mhz = 82.5",
    "budget_need_mhz = 130.1",
    ""])


def test_drift_from_the_osc_temp_run():
    # 82.5 MHz slower at 125 C than at -40 C is -0.5 MHz/C
    assert model.drift_from_osc_temp(OSC_TEMP_LOG) == pytest.approx(-0.5e6)
    faster = OSC_TEMP_LOG.replace("= 82.5", "= -16.5")
    assert model.drift_from_osc_temp(faster) == pytest.approx(0.1e6)


@pytest.mark.parametrize("log, message", [
    ("", "no drift_mhz"),
    (OSC_TEMP_LOG.replace("drift_mhz = 82.5\n", ""), "no drift_mhz"),
    (OSC_TEMP_LOG.replace("= 82.5", "= 82.5MHz"), "drift_mhz = 82.5MHz"),
    (OSC_TEMP_LOG.replace("= 82.5", "= nan"), "drift_mhz = nan"),
])
def test_drift_from_a_broken_osc_temp_run_fails(log, message):
    with pytest.raises(ParamsError, match=message):
        model.drift_from_osc_temp(log)


def model_bench_set(tmp_path):
    """The tt set as the model bench writes it, before TRACK and the drift are copied in."""
    params = load_params(CASES / "params_tt.toml")
    params.track = None
    params.drift_hz_per_c = None
    params.vgb_tables = [table for table in params.vgb_tables
                         if table.temperature_c == params.temperature_c]
    source = tmp_path / "model.toml"
    params.save(source, "model bench")
    return source


def test_copy_adds_the_track_table_and_the_drift(tmp_path):
    source = model_bench_set(tmp_path)
    assert "drift_hz_per_c" not in source.read_text()
    with pytest.raises(ParamsError, match="no \\[track\\] table"):
        load_params(source)
    assert load_params(source, track=False).drift_hz_per_c is None
    osc, osc_temp = tmp_path / "osc.log", tmp_path / "osc_temp.log"
    osc.write_text(OSC_LOG)
    osc_temp.write_text(OSC_TEMP_LOG)
    target = tmp_path / "params.toml"
    assert model.main(["copy", str(source), str(osc), str(osc_temp), "a run", str(target)]) == 0
    copied = load_params(target)
    assert copied.track.offset_hz[-1] == pytest.approx(105.75e6)
    assert copied.drift_hz_per_c == pytest.approx(-0.5e6)
    assert "oscillator bench" in target.read_text() and "osc_temp" in target.read_text()
    assert [table.temperature_c for table in copied.vgb_tables] == [-40.0, 27.0, 125.0]
    assert copied.vgb_tables[2].vgb_v == [1.6502, 1.4004, 1.0652]


@pytest.mark.parametrize("broken", ["osc", "osc_temp"])
def test_copy_fails_without_either_run(tmp_path, broken):
    source = model_bench_set(tmp_path)
    logs = {"osc": tmp_path / "osc.log", "osc_temp": tmp_path / "osc_temp.log"}
    logs["osc"].write_text(OSC_LOG)
    logs["osc_temp"].write_text(OSC_TEMP_LOG)
    logs[broken].unlink()
    target = tmp_path / "params.toml"
    with pytest.raises(ParamsError, match="cannot read"):
        model.main(["copy", str(source), str(logs["osc"]), str(logs["osc_temp"]), "a run",
                    str(target)])
    assert not target.exists()


def test_low_gain_set_keeps_the_track_table_and_the_drift(tmp_path):
    target = tmp_path / "low.toml"
    assert model.main(["low-gain", str(CASES / "params_ss.toml"), "88", str(target)]) == 0
    low, ss = load_params(target), load_params(CASES / "params_ss.toml")
    assert asdict(low.track) == asdict(ss.track)
    assert low.drift_hz_per_c == ss.drift_hz_per_c


# Drift

def test_a_set_without_drift_runs_at_its_own_temperature_only():
    params = banded_loop(drift_hz_per_c=None)
    assert params.frequency(7, 0.9, 27.0) == pytest.approx(4e9)
    assert params.lock_vctrl(7, 27.0) == pytest.approx(0.9)
    plant = Plant(params)
    plant.cycle(Controls(band=7, hold_vctrl=True, hold_vgb=False))
    plant.temperature = 60.0
    with pytest.raises(ParamsError, match="no measured drift"):
        plant.cycle(Controls(band=7, hold_vctrl=True, hold_vgb=False))
    with pytest.raises(ParamsError, match="no measured drift"):
        model.band_across_temperature(params, -40.0, 125.0)


def test_a_set_without_drift_saves_without_it(tmp_path):
    params = banded_loop(drift_hz_per_c=None)
    path = tmp_path / "params.toml"
    params.save(path, "no drift")
    assert "drift_hz_per_c" not in path.read_text()
    assert load_params(path, track=False).drift_hz_per_c is None


def test_a_set_without_a_vgb_slope_holds_vgb_at_its_own_temperature_only(tmp_path):
    params = known_loop(vgb_v_per_c=None, itail_vgb_v=[1.5 - 0.05 * code for code in range(16)])
    assert params.vgb(3) == pytest.approx(1.35)
    assert params.vgb(3, 27.0) == pytest.approx(1.35)
    with pytest.raises(ParamsError, match="no measured VGB slope"):
        params.vgb(3, 125.0)
    path = tmp_path / "params.toml"
    params.save(path, "no VGB slope")
    assert "vgb_v_per_c" not in path.read_text()
    assert load_params(path, track=False).vgb_v_per_c is None


def test_vgb_slope_moves_vgb_with_temperature():
    params = known_loop(itail_vgb_v=[1.5 - 0.05 * code for code in range(16)])
    assert params.vgb(3, 127.0) - params.vgb(3) == pytest.approx(-0.2)
    assert params.vgb(3, -73.0) - params.vgb(3) == pytest.approx(0.2)


def test_drift_moves_the_frequency_down_when_hot():
    params = banded_loop()
    assert params.frequency(7, 0.9, 127.0) - params.frequency(7, 0.9) == pytest.approx(-20e6)


@pytest.mark.parametrize("drift, printed", [(-0.2e6, True), (None, False)])
def test_figures_print_the_band_across_temperature_only_with_a_drift(tmp_path, capsys, drift,
                                                                     printed):
    track = tracked_loop().track
    path = tmp_path / "params.toml"
    banded_loop(track=track, drift_hz_per_c=drift).save(path, "banded")
    assert model.main(["figures", str(path)]) == 0
    out = capsys.readouterr().out
    assert "band = 7" in out
    assert ("cold_to_hot_vctrl_v" in out) == printed
    if printed:
        # 33 MHz of drift at 100 MHz/V moves the kept band's lock by 0.33 V
        cold = float(re.search(r"^cold_to_hot_vctrl_v = (\S+)$", out, re.MULTILINE)[1])
        band = int(re.search(r"^cold_to_hot_band = (\d+)$", out, re.MULTILINE)[1])
        assert cold - load_params(path).lock_vctrl(band, -40.0) == pytest.approx(0.33, abs=1e-3)


# VGB tables

def table(codes, vgb, settle_codes=(0,), settle_s=(100e-9,), temperature_c=27.0, band=7):
    return VgbTable(band=band, temperature_c=temperature_c, codes=list(codes), vgb_v=list(vgb),
                    settle_codes=list(settle_codes), settle_s=list(settle_s))


@pytest.mark.parametrize("code, expected", [
    (4, 1.4), (5, 1.1), (7, 0.9),
    # between codes 5 and 7 at 0.1 V a code
    (6, 1.0),
    # below code 4 along codes 4 and 5 (0.3 V a code), above 7 along 5 and 7 (0.1 V a code)
    (3, 1.7), (9, 0.7), (12, 0.4),
    # held at the supply and at the floor
    (2, 1.8), (0, 1.8)])
def test_vgb_table_interpolates_and_extends_along_the_nearest_two(code, expected):
    assert table([4, 5, 7], [1.4, 1.1, 0.9]).vgb_at(code, 1.8) == pytest.approx(expected)


def test_vgb_table_holds_vgb_at_the_floor():
    steep = table([0, 1], [1.0, 0.6])
    assert steep.vgb_at(2, 1.8) == pytest.approx(0.2)
    assert steep.vgb_at(3, 1.8) == pytest.approx(model.VGB_FLOOR)


@pytest.mark.parametrize("code, expected", [(0, 100e-9), (4, 100e-9), (5, 100e-9),
                                            (6, 300e-9), (7, 300e-9), (15, 300e-9)])
def test_settling_time_of_the_nearest_code_measured(code, expected):
    timed = table([4, 7], [1.4, 0.9], settle_codes=[4, 7], settle_s=[100e-9, 300e-9])
    assert timed.settle_at(code) == pytest.approx(expected)


@pytest.mark.parametrize("settle_s, expected", [([100e-9, 300e-9], 100e-9),
                                                ([300e-9, 100e-9], 300e-9)])
def test_settling_time_between_two_codes_as_near_is_the_lower_codes(settle_s, expected):
    timed = table([4, 6], [1.4, 0.9], settle_codes=[4, 6], settle_s=settle_s)
    assert timed.settle_at(5) == pytest.approx(expected)


def two_ends(order=1):
    cold = table([0, 1], [1.6, 1.4], [0], [100e-9], temperature_c=-40.0)
    hot = table([0, 1], [1.2, 1.0], [1], [400e-9], temperature_c=125.0)
    return known_loop(vgb_tables=[cold, hot][::order])


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("code, temperature, vgb, settle_s", [
    (0, -40.0, 1.6, 100e-9), (1, 125.0, 1.0, 400e-9),
    # half way: 42.5 C
    (0, 42.5, 1.4, 250e-9), (1, 42.5, 1.2, 250e-9),
    # a quarter of the way from the cold end
    (0, 1.25, 1.5, 175e-9),
    # beyond either end VGB goes on along the two ends, the settling time stays the end's
    (0, 290.0, 0.8, 400e-9), (1, -122.5, 1.6, 100e-9), (0, -205.0, 1.8, 100e-9)])
def test_vgb_between_two_temperatures(order, code, temperature, vgb, settle_s):
    params = two_ends(order)
    assert params.vgb(code, temperature) == pytest.approx(vgb)
    assert params.vgb_settle(code, temperature) == pytest.approx(settle_s)


def test_a_set_with_tables_at_the_ends_ignores_the_slope():
    params = two_ends()
    assert params.vgb_v_per_c == -2e-3
    # 27 C is 67/165 of the way from the cold end
    assert params.vgb(0) == pytest.approx(1.6 - 0.4 * 67 / 165)


def test_one_table_moves_along_the_slope_and_keeps_its_settling_time():
    # -2 mV/C from the table's 27 C: 0.196 V lower at 125 C
    params = known_loop(vgb_tables=[table([3, 5], [1.3, 1.1], [3, 5], [80e-9, 160e-9])])
    assert params.vgb(4) == pytest.approx(1.2)
    assert params.vgb(4, 125.0) == pytest.approx(1.004)
    assert params.vgb_settle(5, 125.0) == pytest.approx(160e-9)
    assert params.slowest_vgb_settle_s == pytest.approx(160e-9)


def test_slowest_settling_time_over_every_table():
    assert two_ends().slowest_vgb_settle_s == pytest.approx(400e-9)
    assert two_ends(-1).slowest_vgb_settle_s == pytest.approx(400e-9)


def test_plant_settles_vgb_with_the_codes_own_time():
    timed = table([0, 1], [1.2, 1.0], settle_codes=[0, 1], settle_s=[1e-9, 1e-6])
    params = known_loop(f_ref=125e6, vgb_tables=[timed])
    period = 1 / params.f_ref
    for code, settle_s, target in ((0, 1e-9, 1.2), (1, 1e-6, 1.0)):
        plant = Plant(params)
        seen = plant.cycle(Controls(band=7, hold_vctrl=True, hold_vgb=False, itail=code))
        expected = target + (1.8 - target) * math.exp(-period / settle_s)
        assert seen.vgb == pytest.approx(expected, rel=1e-9)


def test_a_changed_table_reaches_the_model():
    params = known_loop(vgb_tables=[table([0, 1], [1.2, 1.0])])
    assert params.vgb(1) == pytest.approx(1.0)
    params.vgb_tables = [item.moved(lambda v: v + 0.1, settle_s=1e-6) for item in params.vgb_tables]
    assert params.vgb(1) == pytest.approx(1.1)
    assert params.vgb_settle(1) == pytest.approx(1e-6)


@pytest.mark.parametrize("tables, message", [
    ([], "one or more VGB tables"),
    ([table([0, 1], [1.2, 1.0]), table([2, 3], [1.2, 1.0])], "two tables at one temperature"),
    (["not a table"], "one or more VGB tables")])
def test_a_set_without_a_usable_table_fails(tables, message):
    with pytest.raises(ParamsError, match=message):
        known_loop(vgb_tables=tables)


@pytest.mark.parametrize("arguments, message", [
    (dict(codes=[3]), "two or more"),
    (dict(codes=[3, 3]), "must increase"),
    (dict(codes=[3, 16]), "tail codes"),
    (dict(codes=[3.0, 4.0]), "tail codes"),
    (dict(vgb=[1.2, -1.0]), "positive"),
    (dict(vgb=[1.2]), "hold 2"),
    (dict(settle_codes=[]), "settle_codes needs"),
    (dict(settle_s=[0.0]), "positive"),
    (dict(band=-1), "band"),
    (dict(temperature_c=float("nan")), "temperature_c")])
def test_a_garbled_table_fails(arguments, message):
    values = dict(codes=[3, 4], vgb=[1.2, 1.0], settle_codes=[3], settle_s=[100e-9])
    values.update(arguments)
    with pytest.raises(ParamsError, match=message):
        table(**values)


def test_tables_from_the_osc_temp_log():
    cold, hot = model.vgb_tables_from_log(OSC_TEMP_LOG)
    assert (cold.band, cold.temperature_c, cold.codes, cold.vgb_v) == (11, -40.0, [1, 2],
                                                                       [1.5123, 1.1123])
    # a code with no settling time measured is left out of the settling times
    assert (cold.settle_codes, cold.settle_s) == ([1], [pytest.approx(210.5e-9)])
    assert hot.codes == [4, 5, 6]
    assert hot.vgb_v == [1.6502, 1.4004, 1.0652]
    assert hot.settle_s == [pytest.approx(150e-9), pytest.approx(303e-9), pytest.approx(79e-9)]


@pytest.mark.parametrize("log, message", [
    ("drift_mhz = 82.5\n", "no VGB table"),
    (OSC_TEMP_LOG.replace("vgb_v=1.4004", "vgb_v=1.4004V"), "garbled"),
    (OSC_TEMP_LOG.replace("vgb_v=1.4004", "vgb_v=nan"), "garbled"),
    (OSC_TEMP_LOG.replace("vgb_v=1.4004 ", ""), "garbled"),
    (OSC_TEMP_LOG.replace("code=5 ", "code=5 code "), "garbled"),
    (OSC_TEMP_LOG + state_line(125, 6, 1.0, 80.0) + "\n", "code 6 twice"),
    (OSC_TEMP_LOG + state_line(125, 9, 1.0, 80.0, band=8) + "\n", "bands"),
    (OSC_TEMP_LOG.replace("code=1 ", "code=one "), "garbled"),
    (OSC_TEMP_LOG.replace("code=2 ", "code=22 "), "tail codes"),
    (OSC_TEMP_LOG.replace("settle_ns=210.5", "settle_ns=nan"), "settle_codes needs")])
def test_tables_from_a_broken_log_fail(log, message):
    with pytest.raises(ParamsError, match=message):
        model.vgb_tables_from_log(log)


def test_merge_joins_codes_at_a_shared_temperature():
    own = [table([4, 5], [1.5, 1.3], [4, 5], [100e-9, 120e-9], temperature_c=125.0, band=11)]
    other = [table([5, 6], [1.2, 1.0], [6], [300e-9], temperature_c=125.0, band=11),
             table([1, 2], [1.5, 1.1], [1], [200e-9], temperature_c=-40.0, band=11)]
    merged, notes = model.merge_vgb_tables(own, other)
    assert not notes
    assert [item.temperature_c for item in merged] == [-40.0, 125.0]
    hot = merged[1]
    # the settled run's code 5 takes the model bench's place
    assert (hot.codes, hot.vgb_v) == ([4, 5, 6], [1.5, 1.2, 1.0])
    assert (hot.settle_codes, hot.settle_s) == ([4, 5, 6], [100e-9, 120e-9, 300e-9])


def test_merge_leaves_out_another_band_at_a_shared_temperature():
    own = [table([4, 5], [1.5, 1.3], temperature_c=125.0, band=11)]
    other = [table([5, 6], [1.2, 1.0], temperature_c=125.0, band=10)]
    merged, notes = model.merge_vgb_tables(own, other)
    assert merged == own
    assert notes and "band 10" in notes[0]


def test_tables_survive_save_and_load(tmp_path):
    params = two_ends(-1)
    path = tmp_path / "params.toml"
    params.save(path, "two ends")
    loaded = load_params(path, track=False)
    assert [asdict(item) for item in loaded.vgb_tables] == [asdict(item)
                                                             for item in params.vgb_tables]
    assert loaded.vgb(0, 42.5) == pytest.approx(1.4)
