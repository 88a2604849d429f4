import math

import numpy as np
import pytest

from antclk import measure, noise

F0 = 4e9
C_TANK = 0.79e-12
AMPLITUDE = 0.6
STEP = 1.25e-12


def kicked_tank(kicks, stop):
    """Lossless LC tank, V = A sin(theta), kicked by charges at given times.

    A kick moves the capacitor's voltage by dq / C and leaves the coil's
    current alone, which sets the new amplitude and phase exactly.
    """
    omega = 2 * np.pi * F0
    time = np.arange(0, stop, STEP)
    wave = np.empty_like(time)
    amplitude, phase, start = AMPLITUDE, 0.0, 0.0
    boundaries = [t for t, _ in kicks] + [stop]
    charges = [q for _, q in kicks] + [0.0]
    for boundary, charge in zip(boundaries, charges):
        inside = (time >= start) & (time < boundary)
        wave[inside] = amplitude * np.sin(omega * (time[inside] - start) + phase)
        theta = omega * (boundary - start) + phase
        voltage = amplitude * np.sin(theta) + charge / C_TANK
        velocity = amplitude * np.cos(theta)
        amplitude, phase = math.hypot(voltage, velocity), math.atan2(voltage, velocity)
        start = boundary
    return time, wave


def test_ideal_tank_gives_a_cosine_isf():
    q_max = C_TANK * AMPLITUDE
    charge = 0.01 * q_max
    count = 24
    kicks = [(2e-9 + k * 2e-9 + k / count / F0, (-1) ** k * charge) for k in range(count)]
    time, wave = kicked_tank(kicks, 2e-9 + count * 2e-9 + 2e-9)
    edges = measure.crossings(time, wave, 0.0)
    steps, phases = noise.phase_steps(edges, [t for t, _ in kicks], [q for _, q in kicks],
                                      (-1.5e-9, -0.05e-9), (0.3e-9, 1.5e-9))
    gamma = steps * q_max
    assert phases == pytest.approx(2 * np.pi * np.arange(count) / count, abs=0.02)
    assert gamma == pytest.approx(np.cos(phases), abs=0.02)
    assert noise.gamma_rms(gamma) == pytest.approx(1 / math.sqrt(2), rel=0.02)
    assert abs(noise.gamma_dc(gamma)) < 0.01


def test_charge_at_the_rising_crossing_advances_the_phase():
    q_max = C_TANK * AMPLITUDE
    for sign in (1, -1):
        kicks = [(3e-9, sign * 0.01 * q_max)]
        time, wave = kicked_tank(kicks, 6e-9)
        edges = measure.crossings(time, wave, 0.0)
        later = edges[edges > 4e-9]
        undisturbed = np.round(later * F0) / F0
        assert np.sign(np.mean(undisturbed - later)) == sign
        steps, _ = noise.phase_steps(edges, [3e-9], [sign * 0.01 * q_max],
                                     (-1.5e-9, -0.05e-9), (0.3e-9, 1.5e-9))
        assert steps[0] * q_max == pytest.approx(1.0, abs=0.02)


def test_white_noise_of_the_tank_resistor_matches_leeson():
    resistance, offset, temperature = 553.0, 1e6, 27.0
    kt = 1.380649e-23 * (temperature + 273.15)
    density = 4 * kt / resistance
    q_max = C_TANK * AMPLITUDE
    found = noise.white_phase_noise(1 / math.sqrt(2), q_max, density, offset)
    power = AMPLITUDE ** 2 / (2 * resistance)
    quality = 2 * np.pi * F0 * resistance * C_TANK
    leeson = 10 * math.log10(2 * kt / power * (F0 / (2 * quality * offset)) ** 2)
    assert found == pytest.approx(leeson, abs=0.01)
    # kT / (R C^2 V0^2 dw^2) worked by hand for these values
    assert found == pytest.approx(-120.73, abs=0.01)


def test_flicker_weighs_the_dc_of_the_isf():
    q_max = 1.0
    assert noise.flicker_phase_noise(0.1, q_max, 1e-20, 1e6) == pytest.approx(
        noise.white_phase_noise(0.1, q_max, 1e-20, 1e6))
    grid = 2 * np.pi * np.arange(64) / 64
    offsets = np.array([1e5, 1e6])
    sensitivity = np.cos(grid)
    flat = np.full((64, 2), 1e-18)
    stationary = noise.cyclostationary_ratio(sensitivity, np.zeros(64), flat, offsets)
    assert stationary == pytest.approx([0, 0], abs=1e-40)

    # a device that conducts only while the ISF is positive
    conducting = (np.cos(grid) > 0).astype(float)
    gated = noise.cyclostationary_ratio(sensitivity, np.zeros(64), flat * conducting[:, None],
                                        offsets)
    dc = np.mean(np.cos(grid) * conducting)
    assert dc == pytest.approx(1 / np.pi, rel=0.01)
    assert gated == pytest.approx(dc ** 2 * 1e-18 / (2 * (2 * np.pi * offsets) ** 2), rel=1e-6)


def test_cyclostationary_white_part_is_the_isf_rms():
    grid = 2 * np.pi * np.arange(32) / 32
    sensitivity = 2.0 * np.cos(grid) + 0.5
    white = np.full(32, 3e-22)
    ratio = noise.cyclostationary_ratio(sensitivity, white, np.zeros((32, 1)), np.array([1e6]))
    expected = noise.white_phase_noise(noise.gamma_rms(sensitivity), 1.0, 3e-22, 1e6)
    assert 10 * np.log10(ratio[0]) == pytest.approx(expected, abs=1e-9)
    assert noise.gamma_rms(sensitivity) ** 2 == pytest.approx(2.0 + 0.25)
    assert noise.gamma_dc(sensitivity) == pytest.approx(0.5)


def test_figure_of_merit():
    assert noise.figure_of_merit(-112.0, 4e9, 1e6, 4.5e-3) == pytest.approx(-177.509, abs=0.001)
    assert noise.figure_of_merit(-112.0, 4e9, 1e6, 9e-3) == pytest.approx(-174.499, abs=0.001)
    with pytest.raises(noise.NoiseError):
        noise.figure_of_merit(-112.0, 4e9, 1e6, 0.0)


def test_phase_sampling_and_interpolation():
    time = np.arange(0, 10e-9, STEP)
    wave = np.sin(2 * np.pi * F0 * time)
    edges = measure.crossings(time, wave, 0.0)
    grid = 2 * np.pi * np.arange(8) / 8
    assert noise.samples_on_phases(time, wave, edges, grid, 8) == pytest.approx(np.sin(grid),
                                                                                abs=1e-3)
    wrapped = noise.on_phases(np.array([0.5, 6.0]), np.array([1.0, 0.0]), np.array([0.0]))
    assert 0 < wrapped[0] < 1
    assert noise.on_phases(np.array([1.0]), np.array([0.3]), grid) == pytest.approx(
        np.full(8, 0.3))


NETLIST = """* test cells
.subckt coil P N CT VSS
L1 P HP 1n m=1
R1 CT HP sky130_fd_pr__res_generic_m5 W=10 L=823 m=1
L2 HN N 1n m=1
K1 L1 L2 0.65
.ends
.subckt vco_core VDD VSS TP TN VCTRL VGB ITAIL2 ITAIL1 ITAIL0 IB
XM1 TP GP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=96
+ nf=32
XR1 VGB GP VSS sky130_fd_pr__res_high_po W=1 L=15 mult=1 m=1
XC4 TAIL VSS sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1 m=1
XMC TAIL VGB X VSS sky130_fd_pr__nfet_01v8 L=0.15 W=800
XRF N1 X VSS sky130_fd_pr__res_high_po W=5.73 L=3.31
XM4 N1 IB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=160
XMS0 X ITAIL0 N3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12
XMM0 N3 IB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=80
XM3 IB IB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2
XC5 TP VP0 sky130_fd_pr__cap_mim_m3_1 W=12.3 L=12.3 MF=1 m=1
XM11 VCTRL VP0 VCTRL VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=27
.ends
"""


def test_fixture_holds_and_senses_one_device():
    pair = noise.sources(1.8, NETLIST)[0]
    values = {(3, node): 0.5 for node in pair.hold}
    lines = noise.fixture(pair, 3, NETLIST, values)
    assert lines[0].startswith("XM1_3 n3_tp n3_gp n3_tail n3_vss sky130_fd_pr__nfet_01v8_lvt")
    assert lines[0].endswith("nf=32")
    assert "vsense3 h3_tp n3_tp dc 0 ac 1" in lines
    assert "hout3 out3 0 vsense3 1" in lines
    assert "vhold3_gp n3_gp 0 dc 0.500000" in lines


def test_coil_inductance_counts_the_coupling():
    capacitance = noise.differential_capacitance(NETLIST, 4e9)
    assert capacitance == pytest.approx(1 / (3.3e-9 * (2 * np.pi * 4e9) ** 2))


def test_device_sum_clips_a_negative_part(tmp_path):
    parts = {"inoise_spectrum": 9.0, "onoise.m.xm13.mdev": 1.0, "onoise.m.xm13.mdev.id": -1.0,
             "onoise.m.xm13.mdev.1overf": 2.0, "onoise_r.xr12.rbody": 3.0,
             "onoise_r.xr12.rbody_thermal": 3.0, "onoise_spectrum": 4.0}
    frequency = np.array([1e3, 1e6, 4e9])
    names, columns = ["frequency", "frequency"], [frequency, frequency]
    for name, value in parts.items():
        names += ["frequency", name]
        columns += [frequency, np.full(3, value * 1e-24)]
    path = tmp_path / "noise.dat"
    path.write_text(" ".join(names) + "\n" + "\n".join(
        " ".join(f"{value:.6e}" for value in row) for row in np.column_stack(columns)) + "\n")
    read_frequency, density = noise.device_sum(path)
    assert np.allclose(read_frequency, frequency)
    assert np.allclose(density, 5e-24)


def test_missing_or_garbled_input_fails():
    with pytest.raises(noise.NoiseError):
        noise.subcircuit_lines(NETLIST, "nokit_cell")
    with pytest.raises(noise.NoiseError):
        noise.fixture(noise.sources(1.8, NETLIST)[2], 0, NETLIST.replace("XR1", "XR9"), {})
    with pytest.raises(noise.NoiseError):
        noise.parse_value("one")
    with pytest.raises(noise.NoiseError):
        noise.phase_steps(np.arange(40) * 0.25e-9, [5e-9], [0.0], (-1e-9, 0), (0.3e-9, 1e-9))
    with pytest.raises(noise.NoiseError):
        noise.phase_steps(np.arange(4) * 0.25e-9, [0.5e-9], [1e-15], (-1e-9, 0), (0.3e-9, 1e-9))
    with pytest.raises(noise.NoiseError):
        noise.cyclostationary_ratio([1.0, np.nan], [1e-22, 1e-22], np.zeros((2, 1)), [1e6])
    with pytest.raises(noise.NoiseError):
        noise.cyclostationary_ratio([1.0, 1.0], [1e-22, 1e-22], np.zeros((3, 1)), [1e6])
    with pytest.raises(noise.NoiseError):
        noise.to_dbc([1e-12, -1e-15])
    with pytest.raises(noise.NoiseError):
        noise.split_density(np.array([1e3, 1e6]), np.ones((2, 2)), 4e9, np.array([1e4]))


def test_conductance_file_is_read_and_checked(tmp_path):
    path = tmp_path / "conductance.dat"
    path.write_text(" 1.00000000e+00  8.74664245e-07 \n")
    assert noise.read_conductance(path) == pytest.approx(8.74664245e-07)
    for garbled in ("frequency conductance0\n1 2e-7\n", " 1.0 -8.7e-07\n", " 1.0\n"):
        path.write_text(garbled)
        with pytest.raises(noise.NoiseError):
            noise.read_conductance(path)
    with pytest.raises(noise.NoiseError):
        noise.read_conductance(tmp_path / "missing.dat")


def test_slow_node_lag_is_extrapolated_to_its_relaxation():
    time = np.arange(-5e-9, 45e-9, 0.25e-9)
    final, tau = 3e-12, 30e-9
    lag = np.where(time > 0, final * (1 - np.exp(-time / tau)), 0.0)
    (reached, extrapolated), found = noise.relaxed_shift(
        time, lag, (-2e-9, -0.05e-9), (10e-9, 20e-9), (32e-9, 44e-9), (40e-9, 44e-9))
    assert found == pytest.approx(tau, rel=0.02)
    assert extrapolated == pytest.approx(final, rel=0.02)
    assert reached < 0.8 * final
    (reached, extrapolated), found = noise.relaxed_shift(
        time, -lag, (-2e-9, -0.05e-9), (10e-9, 20e-9), (32e-9, 44e-9), (40e-9, 44e-9))
    assert extrapolated == pytest.approx(-final, rel=0.02)
    settled = np.where(time > 0, final, 0.0)
    (reached, extrapolated), found = noise.relaxed_shift(
        time, settled, (-2e-9, -0.05e-9), (10e-9, 20e-9), (32e-9, 44e-9), (40e-9, 44e-9))
    assert found == 0.0 and extrapolated == pytest.approx(final)


def test_slow_step_adds_to_the_fast_shape_and_rolls_off():
    grid = 2 * np.pi * np.arange(8) / 8
    fast = {"tail": noise.Sensitivity(grid, np.cos(grid))}
    slow = {"tail": (0.0, 3.0, 10e-9), "vgb": (1.0, -2.0, 0.0)}
    isf = noise.combine(fast, slow)
    offsets = np.array([1e3, 1 / (2 * np.pi * 10e-9)])
    tail = isf["tail"].on(grid, offsets)
    assert tail[:, 0].real == pytest.approx(np.cos(grid) + 2.0, abs=1e-4)
    assert abs(np.mean(tail[:, 1])) == pytest.approx(2.0 / math.sqrt(2), rel=1e-6)
    assert isf["vgb"].on(grid, offsets)[:, 0].real == pytest.approx(np.full(8, -2.0))
    into_tail = noise.sensitivity(isf, "tail", "vss", grid, offsets)
    out_of_tail = noise.sensitivity(isf, "vss", "tail", grid, offsets)
    assert into_tail == pytest.approx(-out_of_tail)
    with pytest.raises(noise.NoiseError):
        noise.sensitivity(isf, "gp", "vss", grid, offsets)


def test_kicks_alternate_and_spread_over_the_cycle():
    plan = noise.kick_plan({"tp": (4, 0.02), "gp": (2, 0.1)}, 20e-9, 4e-9, 0.25e-9, 1e-12)
    assert [node for node, _, _ in plan] == ["tp"] * 4 + ["gp"] * 2
    assert [q for _, _, q in plan] == pytest.approx([2e-14, -2e-14, 2e-14, -2e-14, 1e-13, -1e-13])
    assert plan[1][1] - plan[0][1] == pytest.approx(4e-9 + 0.25e-9 / 4)


def test_supply_comes_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 125\n.param vdd=1.71\n")
    assert noise.supply(header) == pytest.approx(1.71)
    header.write_text("* ss\n.temp 125\n")
    with pytest.raises(noise.NoiseError):
        noise.supply(header)


def test_tail_fixture_follows_the_tail_down_to_the_mirror():
    devices, held = noise.tail_devices(NETLIST)
    assert sorted(devices) == ["XC4", "XM3", "XM4", "XMC", "XMM0", "XMS0", "XRF"]
    assert held == ["ITAIL0", "TAIL", "VGB", "VSS"]
    tail = noise.sources(1.8, NETLIST)[1]
    assert tail.sense == "TAIL" and tail.hold["VGB"] == "xvco.vgb"
    assert "IB" not in tail.hold and "X" not in tail.hold
    with pytest.raises(noise.NoiseError):
        noise.tail_devices(NETLIST.replace("TAIL", "TOP"))


def test_coil_node_is_found_by_its_resistor():
    assert noise.coil_node(NETLIST) == ("R1", "HP")
    assert noise.node_paths(NETLIST)["coil"] == "xvco.xcoil.hp"
    renamed = NETLIST.replace("HP", "net1")
    assert noise.node_paths(renamed)["coil"] == "xvco.xcoil.net1"


def test_holding_kick_reads_as_a_frequency_shift():
    time = np.arange(-5e-9, 50e-9, 0.25e-9)
    shift = 2.5e-4
    lag = np.where(time > 0, -shift * time, 0.0)
    assert noise.frequency_shift(time, lag, (-2e-9, -0.05e-9), (30e-9, 49e-9)) == pytest.approx(
        shift)
    assert noise.frequency_shift(time, -lag, (-2e-9, -0.05e-9), (30e-9, 49e-9)) == pytest.approx(
        -shift)
    with pytest.raises(noise.NoiseError):
        noise.frequency_shift(time[:100], lag[:100], (-2e-9, -0.05e-9), (30e-9, 49e-9))
    with pytest.raises(noise.NoiseError):
        noise.frequency_shift(time, lag - 1e-9 * (time < 0) * np.sin(time * 1e10),
                              (-2e-9, -0.05e-9), (30e-9, 49e-9))


def test_holding_node_gives_the_filtered_resistor_noise():
    # K^2 4kTR / (1 + (w R C)^2) / (2 f^2) for 50 MHz/V, 1.14 Mohm and 7 pF at 1 MHz
    gain, resistance, capacitance = 50e6, 1.14e6, 7e-12
    rate = 2 * np.pi * gain / capacitance
    node = noise.holding_sensitivity(0.3, rate, capacitance, 1 / resistance)
    assert node.tau == pytest.approx(resistance * capacitance)
    grid = 2 * np.pi * np.arange(8) / 8
    offsets = np.array([1e4, 1e6])
    kt = 1.380649e-23 * 300.15
    weight = noise.sensitivity({"track_vt": node}, "track_vt", "vss", grid, offsets)
    ratio = noise.cyclostationary_ratio(weight, np.full(8, 4 * kt / resistance),
                                        np.zeros((8, 2)), offsets)
    assert noise.to_dbc(ratio)[1] == pytest.approx(-140.27, abs=0.01)
    corner = 1 + (2 * np.pi * offsets[0] * resistance * capacitance) ** 2
    assert ratio[0] == pytest.approx(gain ** 2 * 4 * kt * resistance / corner
                                     / (2 * offsets[0] ** 2), rel=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.holding_sensitivity(0.3, rate, capacitance, 0.0)
    with pytest.raises(noise.NoiseError):
        noise.holding_sensitivity(0.3, rate, -capacitance, 1 / resistance)


def test_track_sources_land_on_kicked_nodes():
    kicked = {*noise.FAST_NODES, *noise.SLOW_NODES, *noise.HOLDING_NODES, *noise.AC_GROUND}
    track = noise.track_sources(1.8)
    assert {source.group for source in track} == {"track"}
    for source in track:
        assert source.node_into in kicked and source.node_from in kicked
        assert source.sense in source.hold
    ladder = track[0]
    assert ladder.admittance and ladder.node_into == "track_vt"
    assert ladder.hold["TRACK4"] == pytest.approx(1.8) and ladder.hold["TRACK3"] == 0.0
    assert ladder.hold["TRACK_SET"] == 0.0
    assert [s.copies for s in track[1:5]] == [2, 2, 2, 2]
    with pytest.raises(noise.NoiseError):
        noise.fixture(ladder, 0, NETLIST, {})


# Lock band and held tail

def fake_tail(table, ran, window=(1.02, 1.35)):
    def run(runner, band, code, vctrl, start):
        ran.append((band, code, start.state["from"]))
        return noise.TailRun(code, table[code], *window, {"from": code}, 0.6)
    return run


def test_held_tail_walks_to_the_code_the_tracker_holds(monkeypatch):
    # code 9 above the window, 10 inside: 10 is held, whichever side the guess is on
    table = {code: 1.80 - 0.04 * code if code < 10 else 1.20 - 0.3 * (code - 10)
             for code in range(16)}
    for guess in (7, 12):
        ran = []
        monkeypatch.setattr(noise, "tail_run", fake_tail(table, ran))
        start = noise.OperatingPoint(2, guess, 0.8, {"from": "provisional"})
        code, runs, window = noise.held_tail(None, 2, 0.8, guess, start)
        assert code == 10
        assert window == (1.02, 1.35)
        assert {9, 10} <= set(runs)
        assert all(band == 2 for band, _, _ in ran)
        assert ran[0][2] == "provisional"


def test_held_tail_steps_back_below_the_window(monkeypatch):
    table = {code: 1.50 if code <= 5 else 0.95 for code in range(16)}
    monkeypatch.setattr(noise, "tail_run", fake_tail(table, []))
    start = noise.OperatingPoint(2, 6, 0.8, {"from": "provisional"})
    code, _, _ = noise.held_tail(None, 2, 0.8, 6, start)
    assert code == 5


def test_choose_band_keeps_the_band_whose_lock_vctrl_is_nearest_the_middle(monkeypatch):
    # band 6 is nearer 4 GHz at 0.9 V but gentler: band 5 locks nearer 0.9 V
    middle = {band: 4.6e9 - 0.1e9 * band for band in range(16)}
    middle[5], middle[6] = 4.012e9, 3.995e9
    levels = {0.7: {5: 3.972e9, 6: 3.991e9, 7: 3.88e9}, 1.1: {5: 4.052e9, 6: 3.999e9, 7: 3.96e9}}

    def fake_run(runner, name, bands, vctrl, itail, state, swing):
        return {band: (middle if vctrl == noise.VCTRL_MIDDLE else levels[vctrl])[band]
                for band in bands}
    monkeypatch.setattr(noise, "band_run", fake_run)
    choice = noise.choose_band(None, 8, {})
    assert sorted(choice.locks) == [5, 6, 7]
    assert choice.band == 5
    assert choice.vctrl == pytest.approx(0.84, abs=1e-9)
    assert choice.locks[6] == pytest.approx(1.15, abs=1e-9)
    assert set(choice.curves[5]) == {0.7, 0.9, 1.1}
