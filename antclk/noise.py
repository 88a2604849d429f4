"""Oscillator phase noise from the impulse sensitivity function and device noise."""

import math
import re
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from antclk import measure, oscillator, slots

ROOT = Path(__file__).resolve().parents[1]

F_TARGET = 4.0e9
KVCO_GUESS = 110e6
VCTRL_MIDDLE = 0.9
VCTRL_RANGE = (0.55, 1.25)
EDGE = 100e-12
CLOCK_PERIOD = 16e-9
TANK_LOAD = 25e-15
TRACK_CODE = 16

# offsets that the loop integrates, 10 kHz to 100 MHz
OFFSETS = np.logspace(4, 8, 41)
REPORT_OFFSET = 1e6

# provisional tail trim and band choice
TRIM_BAND = 7
TRIM_RUN = 200e-9
TRIM_STEP = 5e-12
BAND_WARMUP = 30e-9
BAND_DWELL = 8e-9
# Each tail code on the lock band is held from a settled state. VGB settles with a time
# constant of up to about 0.5 us, so the settled VGB comes through one exponential from three
# averages 100 ns apart at the run's end.
TAIL_RUN = 400e-9
TAIL_READS = (200e-9, 300e-9, 400e-9)
TAIL_READ = 10e-9
TAIL_STILL = 1e-3
TAIL_VECTORS = ["v(tp)", "v(tn)", "v(xvco.vgb)", "v(xvco.xcore.tail)", "v(xvco.xenv.env)",
                "v(xvco.xenv.vlo)", "v(xvco.xenv.vhi)"]

# kicks
SETTLE = 30e-9
FAST_SETTLE = 20e-9
KICK_WIDTH = 10e-12
FAST_STEP = 1.25e-12
FAST_SPACING = 4e-9
FAST_BEFORE = (-2.0e-9, -0.05e-9)
FAST_AFTER = (2.0e-9, 3.9e-9)
SLOW_STEP = 5e-12
SLOW_WINDOW = 50e-9
SLOW_BEFORE = (-2.0e-9, -0.05e-9)
SLOW_EARLY = (8e-9, 18e-9)
SLOW_LATE = (30e-9, 49e-9)
SLOW_END = (45e-9, 49e-9)
BIAS_CYCLES = 8
PHASES = 16
# ngspice processes side by side for the kick runs and .noise, each of one thread
WORKERS = 6

NOISE_SWEEP = "dec 5 1e3 1e10"


class NoiseError(measure.MeasureError):
    pass


# Hajimiri's arithmetic

def gamma_rms(gamma):
    return float(np.sqrt(np.mean(np.square(gamma))))


def gamma_dc(gamma):
    return float(np.mean(gamma))


def white_phase_noise(gamma_rms_value, q_max, density, offset):
    """L(df) in dBc/Hz of a white current source of one-sided density A^2/Hz.

    L = Gamma_rms^2 / q_max^2 * density / (2 dw^2), with dw = 2 pi df.
    """
    omega = 2 * np.pi * np.asarray(offset)
    return 10 * np.log10(gamma_rms_value ** 2 * density / (2 * q_max ** 2 * omega ** 2))


def flicker_phase_noise(gamma_dc_value, q_max, density_at_offset, offset):
    """L(df) in dBc/Hz from low-frequency noise of density density_at_offset at df.

    Noise near DC converts through c0 = 2 Gamma_dc, so L = c0^2 / (8 q_max^2) *
    density / dw^2, which is the white formula with Gamma_dc in place of Gamma_rms.
    """
    return white_phase_noise(gamma_dc_value, q_max, density_at_offset, offset)


def cyclostationary_ratio(sensitivity, white, low, offset):
    """Phase noise as a power ratio (1/Hz) of one source, before the dB.

    sensitivity is the phase step per injected charge (rad/C) at each bias
    point of the cycle, white the source's density there at the carrier
    (A^2/Hz), and low its excess density at each offset (phases by offsets).
    A source whose density follows the cycle sees Gamma times alpha, so its
    white part weighs sensitivity^2 with the density, and its low-frequency
    part the cycle's mean of sensitivity times the noise amplitude. A
    sensitivity given by phases and offsets may be complex, for a node that
    relaxes slowly and so filters its own noise.
    """
    sensitivity = np.asarray(sensitivity, dtype=complex)
    white = np.asarray(white, dtype=float)
    low = np.clip(np.asarray(low, dtype=float), 0, None)
    offset = np.asarray(offset, dtype=float)
    if sensitivity.ndim == 1:
        sensitivity = np.repeat(sensitivity[:, None], offset.size, axis=1)
    phases = white.shape[0] if white.ndim == 1 else -1
    if sensitivity.shape != (phases, offset.size) or low.shape != sensitivity.shape:
        raise NoiseError("sensitivity, white and low-frequency densities must share their phases "
                         "and offsets")
    for name, values in (("sensitivity", sensitivity), ("white density", white),
                         ("low-frequency density", low)):
        if not np.all(np.isfinite(values)):
            raise NoiseError(f"{name} holds values that are not numbers")
    if np.any(white < 0):
        raise NoiseError("a negative noise density")
    white_part = np.mean(np.abs(sensitivity) ** 2 * white[:, None], axis=0)
    low_part = np.abs(np.mean(sensitivity * np.sqrt(low), axis=0)) ** 2
    return (white_part + low_part) / (2 * (2 * np.pi * offset) ** 2)


def to_dbc(ratio):
    ratio = np.asarray(ratio, dtype=float)
    if np.any(ratio <= 0) or not np.all(np.isfinite(ratio)):
        raise NoiseError("phase noise that is not a positive number")
    return 10 * np.log10(ratio)


def figure_of_merit(phase_noise_dbc, f0, offset, power):
    """FOM = L(df) - 20 log10(f0 / df) + 10 log10(P / 1 mW)."""
    if f0 <= 0 or offset <= 0 or power <= 0:
        raise NoiseError("the figure of merit needs a positive frequency, offset and power")
    return phase_noise_dbc - 20 * math.log10(f0 / offset) + 10 * math.log10(power / 1e-3)


# ISF from kicks

def phase_steps(edges, kicks, charges, before, after):
    """Phase step per injected charge (rad/C) at each kick, and the kick's phase.

    The rising edges in the window before each kick are fitted with a line,
    edge time against edge count; the step is the mean distance of the edges
    in the window after the kick from that line, an earlier edge being a
    phase advance. The phase is that of the kick's centre after the last
    rising edge, in radians.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if kicks.shape != charges.shape or np.any(charges == 0):
        raise NoiseError("every kick needs a charge that is not zero")
    count = np.arange(edges.size)
    steps, phases = [], []
    for kick, charge in zip(kicks, charges):
        early = (edges > kick + before[0]) & (edges < kick + before[1])
        late = (edges > kick + after[0]) & (edges < kick + after[1])
        if early.sum() < 4 or late.sum() < 2:
            raise NoiseError(f"too few edges around the kick at {kick * 1e9:.3f} ns")
        slope, intercept = np.polyfit(count[early], edges[early], 1)
        shift = np.mean(edges[late] - (intercept + slope * count[late]))
        steps.append(-2 * np.pi * shift / slope / charge)
        last = edges[early][-1]
        phases.append(2 * np.pi * (((kick - last) / slope) % 1.0))
    return np.array(steps), np.array(phases)


def on_phases(phases, values, grid):
    """Periodic linear interpolation of values known at some phases onto a grid."""
    phases = np.asarray(phases, dtype=float)
    if phases.size == 0:
        raise NoiseError("no kicks to interpolate")
    if phases.size == 1:
        return np.full(len(grid), float(values[0]))
    return np.interp(grid, phases, values, period=2 * np.pi)


def samples_on_phases(times, wave, edges, grid, cycles):
    """A node's voltage at each phase of the grid, averaged over the last cycles."""
    if edges.size < cycles + 1:
        raise NoiseError(f"need {cycles + 1} edges to sample the cycle, found {edges.size}")
    result = np.zeros(len(grid))
    for start, stop in zip(edges[-cycles - 1:-1], edges[-cycles:]):
        result += np.interp(start + np.asarray(grid) / (2 * np.pi) * (stop - start), times, wave)
    return result / cycles


# Noise sources

@dataclass
class Source:
    """Devices whose noise current flows from node_from to node_into.

    The ISF of that current is the ISF of node_into minus that of node_from.
    The fixture holds every node in hold at its bias point, senses the
    current into sense, and leaves the other nodes free. copies counts the
    source's mirror image on the other side of the tank.
    """
    name: str
    group: str
    devices: dict
    hold: dict
    sense: str
    node_from: str
    node_into: str
    copies: int = 1
    rename: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)
    admittance: bool = False


# the core's nodes that the tail fixture holds, and where the deck finds them
TAIL_BOUNDARY = {"TAIL": "xvco.xcore.tail", "VGB": "xvco.vgb", "VSS": 0.0, "VDD": None,
                 "ITAIL3": "itail3", "ITAIL2": "itail2", "ITAIL1": "itail1", "ITAIL0": "itail0",
                 "VCTRL": "vctrl", "TRACK_SET": 0.0}


def tail_devices(netlist_text):
    """The core's devices reached from TAIL without crossing a held node or the tank."""
    devices = subcircuit_lines(netlist_text, "vco_core")
    terminals = {name: [node.upper() for node in words[1:terminal_count(words) + 1]]
                 for name, words in devices.items()}
    found, nodes, frontier = [], {"TAIL"}, ["TAIL"]
    while frontier:
        node = frontier.pop()
        for name, pins in terminals.items():
            if name in found or node not in pins or {"TP", "TN"} & set(pins):
                continue
            found.append(name)
            for pin in pins:
                if pin not in TAIL_BOUNDARY and pin not in nodes:
                    nodes.add(pin)
                    frontier.append(pin)
    if not found:
        raise NoiseError("no tail devices below TAIL in vco_core")
    held = sorted({pin for name in found for pin in terminals[name] if pin in TAIL_BOUNDARY})
    return found, held


def coil_node(netlist_text):
    """The node between the coil's first resistor and its inductor."""
    coil = subcircuit_lines(netlist_text, "coil")
    resistors = [words for name, words in coil.items() if name.startswith("R")]
    if not resistors:
        raise NoiseError("the coil has no resistor")
    first = sorted(resistors, key=lambda words: words[0])[0]
    return first[0], [node for node in first[1:3] if node.upper() != "CT"][0].upper()


def node_paths(netlist_text):
    paths = dict(NODE_PATHS)
    paths["coil"] = f"xvco.xcoil.{coil_node(netlist_text)[1].lower()}"
    return paths


# Left out: the bank's switches and bias resistors, the varactors' channels, the
# bias core behind PG, the peak detector behind ENV, and the loads on the tank.
def sources(vdd, netlist_text):
    return core_sources(vdd, netlist_text) + track_sources(vdd)


TRACK_LADDER = ["XR24", "XR23", "XR22", "XR21", "XR20", "XR13", "XR12", "XR11", "XR10", "XRT",
                "XRF", "XMN", "XMP"]


def track_sources(vdd):
    track = "xvco.xtrack"
    bits = {f"TRACK{bit}": vdd * ((TRACK_CODE >> bit) & 1) for bit in range(5)}
    ladder = Source("track ladder and filter", "track", {"vco_track": TRACK_LADDER},
                    {"VT": f"{track}.vt", **bits, "TRACK_SET": 0.0, "TRACK_SET_B": vdd,
                     "VDD": vdd, "VSS": 0.0},
                    "VT", "vss", "track_vt", admittance=True)
    gates = []
    for group in range(4):
        bias = f"VB{group}" if group < 3 else "VDD"
        gates.append(Source(
            f"track varactor gate resistor {group}", "track", {"vco_track": [f"XRP{group}"]},
            {bias: f"{track}.vb{group}" if group < 3 else vdd,
             f"GP{group}": f"{track}.gp{group}", "VSS": 0.0},
            f"GP{group}", f"track_vb{group}" if group < 3 else "vdd", f"track_gp{group}",
            copies=2))
    divider = [
        Source("track divider top", "track", {"vco_track": ["XRD3"]},
               {"VDD": vdd, "VB2": f"{track}.vb2", "VSS": 0.0}, "VB2", "vdd", "track_vb2"),
        Source("track divider upper", "track", {"vco_track": ["XRD2"]},
               {"VB2": f"{track}.vb2", "VB1": f"{track}.vb1", "VSS": 0.0},
               "VB1", "track_vb2", "track_vb1"),
        Source("track divider middle", "track", {"vco_track": ["XRD1"]},
               {"VB1": f"{track}.vb1", "VB0": f"{track}.vb0", "VSS": 0.0},
               "VB0", "track_vb1", "track_vb0"),
        Source("track divider bottom", "track", {"vco_track": ["XRD0"]},
               {"VB0": f"{track}.vb0", "VSS": 0.0}, "VB0", "vss", "track_vb0"),
    ]
    return [ladder, *gates, *divider]


def core_sources(vdd, netlist_text):
    core = "xvco.xcore"
    tail, held = tail_devices(netlist_text)
    tail_hold = {node: vdd if node == "VDD" else TAIL_BOUNDARY[node] for node in held}
    resistor, node = coil_node(netlist_text)
    return [
        Source("cross pair", "cross pair", {"vco_core": ["XM1"]},
               {"TP": "tp", "GP": f"{core}.gp", "TAIL": f"{core}.tail", "VSS": 0.0},
               "TP", "tp", "tail", copies=2),
        Source("tail source", "tail source", {"vco_core": tail, "bias": ["XM21"]},
               {**tail_hold, "VDD": vdd, "PG": "xbias.pg"},
               "TAIL", "vss", "tail", rename={"IB_VCO": "IB"}),
        Source("gate bias resistor", "gate bias", {"vco_core": ["XR1"]},
               {"VGB": "xvco.vgb", "GP": f"{core}.gp", "VSS": 0.0},
               "GP", "vgb", "gp", copies=2),
        Source("coil loss", "coil", {"coil": [resistor]},
               {"CT": vdd, node: f"xvco.xcoil.{node.lower()}"}, node, "vdd", "coil", copies=2),
        Source("varactor gate resistor 0", "varactor bias", {"vco_core": ["XR6"]},
               {"VB0": f"{core}.vb0", "VP0": f"{core}.vp0", "VSS": 0.0},
               "VP0", "vb0", "vp0", copies=2),
        Source("varactor gate resistor 1", "varactor bias", {"vco_core": ["XR8"]},
               {"VB1": f"{core}.vb1", "VP1": f"{core}.vp1", "VSS": 0.0},
               "VP1", "vb1", "vp1", copies=2),
        Source("varactor gate resistor 2", "varactor bias", {"vco_core": ["XR10"]},
               {"VB2": f"{core}.vb2", "VP2": f"{core}.vp2", "VSS": 0.0},
               "VP2", "vb2", "vp2", copies=2),
        Source("varactor divider top", "varactor bias", {"vco_core": ["XR3"]},
               {"VDD": vdd, "VB2": f"{core}.vb2", "VSS": 0.0}, "VB2", "vdd", "vb2"),
        Source("varactor divider upper", "varactor bias", {"vco_core": ["XR12"]},
               {"VB2": f"{core}.vb2", "VB1": f"{core}.vb1", "VSS": 0.0}, "VB1", "vb2", "vb1"),
        Source("varactor divider middle", "varactor bias", {"vco_core": ["XR4"]},
               {"VB1": f"{core}.vb1", "VB0": f"{core}.vb0", "VSS": 0.0}, "VB0", "vb1", "vb0"),
        Source("varactor divider bottom", "varactor bias", {"vco_core": ["XR5"]},
               {"VB0": f"{core}.vb0", "VSS": 0.0}, "VB0", "vss", "vb0"),
        Source("envelope amplifier", "envelope amplifier", {"bias": ["XM22"]},
               {"VDD": vdd, "VSS": 0.0, "PG": "xbias.pg", "TP": "tp", "TN": "tn",
                "VGB": "xvco.vgb", "HOLD": 0.0, "CLK": 0.0, "xenv.env": "xvco.xenv.env"},
               "VGB", "vss", "vgb", rename={"IB_ENV": "IB"},
               instances=["xenv n_vdd n_vss n_tp n_tn n_vgb n_hold n_clk n_lo n_hi n_ib env_amp"]),
    ]


# nodes whose ISF comes from kicks, and their charge as a share of the tank's
FAST_NODES = {"tp": (12, 0.02), "tail": (8, 0.02), "gp": (6, 0.02), "coil": (6, 0.2)}
# The tail's slow kick gives the frequency pushing that follows a lasting change
# of the tail current, which the fast kicks' short windows miss.
SLOW_NODES = {"vgb": 0.01, "vp0": 0.01, "vp1": 0.01, "vp2": 0.01, "vb0": 0.01, "vb1": 0.01,
              "vb2": 0.01, "tail": 0.05, "track_gp0": 0.01, "track_gp1": 0.01,
              "track_gp2": 0.01, "track_gp3": 0.01, "track_vb0": 0.01, "track_vb1": 0.01,
              "track_vb2": 0.01}
SLOW_SLOTS = 8
# TRACK's node relaxes through RF and CF over microseconds, so a kick on it holds for the
# whole window and reads as a steady frequency shift (about 20 mV for this charge).
HOLDING_NODES = {"track_vt": 0.15}
NODE_PATHS = {"tp": "tp", "tail": "xvco.xcore.tail", "gp": "xvco.xcore.gp",
              "vgb": "xvco.vgb", "vp0": "xvco.xcore.vp0",
              "vp1": "xvco.xcore.vp1", "vp2": "xvco.xcore.vp2", "vb0": "xvco.xcore.vb0",
              "vb1": "xvco.xcore.vb1", "vb2": "xvco.xcore.vb2", "track_vt": "xvco.xtrack.vt",
              **{f"track_gp{group}": f"xvco.xtrack.gp{group}" for group in range(4)},
              **{f"track_vb{group}": f"xvco.xtrack.vb{group}" for group in range(3)}}
AC_GROUND = ("vdd", "vss")


def subcircuit_lines(netlist_text, cell):
    """Device lines of one subcircuit, continuation lines joined, keyed by instance name."""
    lines, current = [], None
    for raw in netlist_text.splitlines():
        line = raw.strip()
        if line.startswith("+") and current is not None:
            current += " " + line[1:].strip()
            continue
        if current is not None:
            lines.append(current)
        current = line
    if current is not None:
        lines.append(current)
    devices, inside = {}, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
        elif head == ".ends" and inside:
            return devices
        elif inside and not head.startswith(("*", ".")):
            devices[words[0].upper()] = words
    raise NoiseError(f"no subcircuit {cell} in the netlist")


def terminal_count(words):
    """Nodes of a device line: resistors and capacitors two, kit subcircuits up to the model."""
    if words[0][0].upper() in "RC":
        return 2
    for k, word in enumerate(words[1:], start=1):
        if word.lower().startswith("sky130_"):
            return k - 1
    raise NoiseError(f"cannot find the model of {words[0]}")


def fixture(source, index, netlist_text, bias_values):
    """Lines of one source's noise fixture, with its hold and sense sources named by index."""
    lines = []
    for cell, names in source.devices.items():
        devices = subcircuit_lines(netlist_text, cell)
        for name in names:
            if name.upper() not in devices:
                raise NoiseError(f"{cell} has no device {name}")
            words = devices[name.upper()]
            count = terminal_count(words)
            nodes = [f"n{index}_{source.rename.get(node.upper(), node.upper()).lower()}"
                     for node in words[1:count + 1]]
            lines.append(" ".join([f"{words[0]}_{index}", *nodes, *words[count + 1:]]))
    for instance in source.instances:
        words = instance.split()
        lines.append(" ".join([f"{words[0]}_{index}",
                               *[w.replace("n_", f"n{index}_") for w in words[1:-1]], words[-1]]))
    for node in source.hold:
        if "." in node:
            target = node.replace("xenv", f"xenv_{index}")
        else:
            target = f"n{index}_{node.lower()}"
        value = bias_values[(index, node)]
        if node == source.sense:
            lines.append(f"vhold{index}_{node.lower()} h{index}_{node.lower()} 0 dc {value:.6f}")
            lines.append(f"vsense{index} h{index}_{node.lower()} {target} dc 0 ac 1")
            lines.append(f"hout{index} out{index} 0 vsense{index} 1")
        else:
            lines.append(f"vhold{index}_{node.lower().replace('.', '_')} {target} 0 dc {value:.6f}")
    return lines


@dataclass
class OperatingPoint:
    """The oscillator's settled state: codes, VCTRL and .ic values under its instance."""
    band: int
    itail: int
    vctrl: float
    state: dict
    swing: float = 1.2


@dataclass
class PhaseNoise:
    """Phase-noise density against offset, in total, by group and by source (dBc/Hz).

    white_by_group leaves out the low-frequency excess of each source's
    density. gamma holds each kicked node's Gamma_rms and Gamma_dc against
    q_max, reached the share of each slow node's final step that its window
    saw, time_constants their relaxation times (s), and holding the gain,
    capacitance, resistance and time constant of each node that holds a kick.
    """
    offsets: np.ndarray
    total: np.ndarray
    by_group: dict
    white_by_group: dict
    by_source: dict
    f0: float
    swing: float
    q_max: float
    power: float
    gamma: dict
    reached: dict
    time_constants: dict
    cost: dict
    holding: dict = field(default_factory=dict)

    def phase_psd(self):
        """One-sided phase spectrum S_phi(f) = 2 L(f), rad^2/Hz."""
        return 2 * 10 ** (self.total / 10)

    def at(self, offset, values=None):
        values = self.total if values is None else values
        return float(np.interp(np.log10(offset), np.log10(self.offsets), values))


# Decks

class Runner:
    """Writes and runs decks in one folder; runs of different names may run side by side."""

    def __init__(self, run_dir, header, netlist, vdd=None):
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.netlist_text = self.netlist.read_text()
        self.vdd = supply(self.header) if vdd is None else vdd
        self.cost = {}
        self.cost_lock = threading.Lock()

    def deck(self, title, body, klu=True):
        # KLU is left out of the .noise decks, where it gives wrong densities.
        options = ".options method=trap klu" if klu else ".options method=trap"
        return (f"* {title}\n.include {self.header}\n.include {self.netlist}\n"
                f".include {ROOT / 'spice' / 'vco.spice'}\n{options}\n{body}\n.end\n")

    def run(self, name, text):
        path = self.run_dir / f"{name}.sp"
        path.write_text(text)
        with open(self.run_dir / f"{name}.out", "w") as console:
            process = slots.start(subprocess.Popen, ["ngspice", "-b", "-o", f"{name}.log",
                                                     path.name],
                                  cwd=self.run_dir, stdout=console, stderr=subprocess.STDOUT)
        started = time.monotonic()
        returncode = process.wait()
        elapsed = time.monotonic() - started
        log = (self.run_dir / f"{name}.log").read_text(errors="replace")
        log += (self.run_dir / f"{name}.out").read_text(errors="replace")
        if returncode != 0 or "simulation(s) aborted" in log or "Error" in log:
            raise NoiseError(f"{name}: ngspice failed, see {self.run_dir / (name + '.log')}")
        return elapsed

    def transient(self, name, body, vectors, stop, step, group=None):
        """One transient; its steps and seconds add to the cost of its group."""
        data = self.run_dir / f"{name}.dat"
        data.unlink(missing_ok=True)
        control = (f".control\nsave {' '.join(vectors)}\ntran {step:g} {stop:.6e} 0 {step:g}\n"
                   f"wrdata {data} {' '.join(vectors)}\n.endc")
        elapsed = self.run(name, self.deck(name, body + "\n" + control))
        times, values = measure.read_wrdata(data, vectors)
        with self.cost_lock:
            steps, seconds = self.cost.get(group or name, (0, 0.0))
            self.cost[group or name] = (steps + times.size, seconds + elapsed)
        return times, values

    def tank_charge(self, swing):
        """Charge that puts the tank at a differential swing, for the start kick."""
        return differential_capacitance(self.netlist_text, F_TARGET) * swing

    def level(self, bit):
        return f"{self.vdd * bit:g}"

    def oscillator(self, band, itail, vctrl, ic=None, kicks=(), hold_release=None):
        """Bias, oscillator and VCTRL through 200 ohm onto the loop filter.

        band and vctrl are either one value or a list of (time, value) steps.
        """
        vdd = self.vdd
        lines = [
            f"vdd vdd 0 {vdd:g}",
            "vss vss 0 0",
            f"ven en 0 {vdd:g}",
            f"vclk clk_src 0 pulse(0 {vdd:g} 5n {EDGE:g} {EDGE:g} {CLOCK_PERIOD / 2 - EDGE:g} "
            f"{CLOCK_PERIOD:g})",
            "rclk clk_src clk 50",
            f"vctrl vctrl_source 0 {vctrl:g}",
            "rvctrl vctrl_source vctrl 200",
            "xfilter vctrl vss loop_filter",
            "xbias vdd vss en ib_cp ib_vco ib_env ib_div4 ib_div2 ib_c2c ib_buf ib_dac ib_det "
            "ib_mon bias",
            "vsupply vdd vdd_osc 0",
            "vprobe_vco ib_vco ib_vco_osc 0",
            "vprobe_env ib_env ib_env_osc 0",
            "xvco vdd_osc vss tp tn vctrl band3 band2 band1 band0 itail3 itail2 itail1 itail0 "
            "hold_vgb clk vgb_lo vgb_hi ib_vco_osc ib_env_osc track4 track3 track2 track1 track0 "
            "track_set vco",
            # divider and output buffer inputs on the tank
            f"ctp tp 0 {TANK_LOAD:g}",
            f"ctn tn 0 {TANK_LOAD:g}",
        ]
        # the bias outputs of the other blocks end in mirror inputs
        for output in ("ib_cp", "ib_div4", "ib_div2", "ib_c2c", "ib_buf", "ib_dac", "ib_det",
                       "ib_mon"):
            lines.append(f"xload_{output} {output} {output} vss vss sky130_fd_pr__nfet_01v8 "
                         "l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58")
        if isinstance(band, int):
            lines += [f"vband{bit} band{bit} 0 {self.level((band >> bit) & 1)}" for bit in range(4)]
        else:
            for bit in range(4):
                points = [(0.0, (band[0][1] >> bit) & 1)]
                for (t, value), (_, previous) in zip(band[1:], band[:-1]):
                    points += [(t, (previous >> bit) & 1), (t + EDGE, (value >> bit) & 1)]
                lines.append(f"vband{bit} band{bit} 0 pwl(" + " ".join(
                    f"{t:.6e} {self.level(v)}" for t, v in points) + ")")
        lines += [f"vitail{bit} itail{bit} 0 {self.level((itail >> bit) & 1)}" for bit in range(4)]

        # TRACK as it runs in lock
        # The filter is switched in (TRACK_SET low), because that is how the oscillator runs
        # once locked and its noise is what the loop sees. The operating point before the
        # transient charges CF to the ladder's output, which the filter would take microseconds
        # to do in the run.
        lines += [f"vtrack{bit} track{bit} 0 {self.level((TRACK_CODE >> bit) & 1)}"
                  for bit in range(5)]
        lines.append("vtrack_set track_set 0 0")
        if hold_release is None:
            lines.append("vhold hold_vgb 0 0")
        else:
            lines.append(f"vhold hold_vgb 0 pwl(0 {vdd:g} {hold_release:.6e} {vdd:g} "
                         f"{hold_release + EDGE:.6e} 0)")
        for k, (node, start, charge) in enumerate(kicks):
            into, _, out_of = node.partition(":")
            out_of = out_of or "vss"
            plus, minus = (out_of, into) if charge > 0 else (into, out_of)
            lines.append(f"ikick{k} {plus} {minus} pulse(0 {abs(charge) / KICK_WIDTH:.6e} "
                         f"{start:.6e} 1p 1p {KICK_WIDTH - 1e-12:g} 1)")
        if ic:
            lines.append(".ic " + " ".join(f"v(xvco.{node})={value:.5f}"
                                           for node, value in ic.items()))
        return "\n".join(lines)


def supply(header):
    """The corner's supply from the header's .param vdd line."""
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(),
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise NoiseError(f"{header} does not set .param vdd")
    return float(match.group(1))


def trim_tail(runner, vctrl=VCTRL_MIDDLE):
    """A provisional ITAIL code on TRIM_BAND, for the band choice: a binary search on the flags
    at the end of a short run from the hold's release.

    VGB_HI says the swing is short with VGB near the supply, so the tail
    needs more current; VGB_LO says the tail is squeezed, so it needs less.
    """
    code, step = 8, 4
    vectors = ["v(vgb_lo)", "v(vgb_hi)", "v(xvco.vgb)", "v(xvco.xcore.tail)", "v(xvco.xenv.env)"]
    half = runner.vdd / 2
    while True:
        body = runner.oscillator(TRIM_BAND, code, vctrl, hold_release=20e-9)
        times, values = runner.transient(f"trim{code}", body, vectors, TRIM_RUN, TRIM_STEP,
                                         group="trim")
        low = values["v(vgb_lo)"][-1] > half
        high = values["v(vgb_hi)"][-1] > half
        state = {"vgb": values["v(xvco.vgb)"][-1], "xcore.tail": values["v(xvco.xcore.tail)"][-1],
                 "xenv.env": values["v(xvco.xenv.env)"][-1]}
        if low == high or step == 0:
            return code, not (low or high), state
        code = min(15, code + step) if high else max(0, code - step)
        step //= 2


def band_run(runner, name, bands, vctrl, itail, state, swing):
    """Each band's frequency at one VCTRL, the bands in turn in one run from a settled state."""
    steps = [(0.0, bands[0])] + [(BAND_WARMUP + (k - 1) * BAND_DWELL, band)
                                 for k, band in enumerate(bands) if k > 0]
    kick = [("tp:tn", 0.0, runner.tank_charge(swing))]
    body = runner.oscillator(steps, itail, vctrl, ic=state, kicks=kick)
    stop = BAND_WARMUP + (len(bands) - 1) * BAND_DWELL
    times, values = runner.transient(name, body, ["v(tp)", "v(tn)"], stop, TRIM_STEP,
                                     group="bands")
    edges = measure.crossings(times, values["v(tp)"] - values["v(tn)"], 0.0)
    frequencies = {}
    for k, band in enumerate(bands):
        end = BAND_WARMUP + k * BAND_DWELL
        frequencies[band] = measure.frequency(edges[(edges > end - BAND_DWELL / 2) & (edges < end)])
    return frequencies


@dataclass
class BandChoice:
    """The lock band, its lock VCTRL, every band at 0.9 V and the candidates' curves and lock
    VCTRLs."""
    band: int
    vctrl: float
    at_middle: dict
    curves: dict
    locks: dict


def choose_band(runner, itail, state, swing=1.2):
    """The band whose lock VCTRL lies nearest 0.9 V (oscillator.lock_band), and that VCTRL:
    every band at 0.9 V in one run, then the band nearest 4.000 GHz there and its neighbours at
    each of oscillator.LOCK_LEVELS in one run a level."""
    at_middle = band_run(runner, "bands", list(range(16)), VCTRL_MIDDLE, itail, state, swing)
    candidates = oscillator.lock_candidates(at_middle, F_TARGET)
    curves = {band: {VCTRL_MIDDLE: at_middle[band]} for band in candidates}
    levels = oscillator.LOCK_LEVELS
    with ThreadPoolExecutor(max_workers=len(levels)) as pool:
        runs = pool.map(lambda level: band_run(runner, f"bands_v{level * 100:03.0f}", candidates,
                                               level, itail, state, swing), levels)
        for level, found in zip(levels, runs):
            for band in candidates:
                curves[band][level] = found[band]
    band, locks = oscillator.lock_band(curves, F_TARGET)
    vctrl = float(np.clip(locks[band], *VCTRL_RANGE))
    return BandChoice(band, vctrl, at_middle, curves, locks)


@dataclass
class TailRun:
    """One tail code held on a band: settled VGB, the window's references, the state for runs
    that start from it, and the swing."""
    code: int
    vgb: float
    low: float
    high: float
    state: dict
    swing: float


def tail_run(runner, band, code, vctrl, start):
    """One tail code held on the band at vctrl from a settled state (a TailRun or an
    OperatingPoint)."""
    kick = [("tp:tn", 0.0, runner.tank_charge(start.swing))]
    body = runner.oscillator(band, code, vctrl, ic=start.state, kicks=kick)
    times, values = runner.transient(f"tail_band{band}_code{code}", body, TAIL_VECTORS, TAIL_RUN,
                                     TRIM_STEP, group="tail")

    def last(node):
        return measure.average(times, values[f"v({node})"], TAIL_RUN - TAIL_READ, TAIL_RUN)
    vgb, _ = measure.settled_value(times, values["v(xvco.vgb)"], TAIL_READS, TAIL_READ,
                                   TAIL_STILL)
    state = {"vgb": vgb, "xcore.tail": last("xvco.xcore.tail"), "xenv.env": last("xvco.xenv.env")}
    swing = measure.peak_amplitude(times, values["v(tp)"] - values["v(tn)"],
                                   TAIL_RUN - TAIL_READ, TAIL_RUN)
    return TailRun(code, vgb, last("xvco.xenv.vlo"), last("xvco.xenv.vhi"), state, swing)


def held_tail(runner, band, vctrl, guess, start):
    """The tail code that the tracker holds on the band (oscillator.tracker_code), and every
    code run there.

    The guess and the code below it run first, side by side, from start; each code that the
    rule still needs then runs from its nearest measured neighbour's settled state.
    """
    runs = {}
    wanted = [guess - 1, guess] if guess > 0 else [0, 1]
    while True:
        sources = {code: runs[min(runs, key=lambda measured: abs(measured - code))] if runs
                   else start for code in wanted}
        with ThreadPoolExecutor(max_workers=len(wanted)) as pool:
            found = pool.map(lambda code: tail_run(runner, band, code, vctrl, sources[code]),
                             wanted)
            runs.update({run.code: run for run in found})
        low = float(np.mean([run.low for run in runs.values()]))
        high = float(np.mean([run.high for run in runs.values()]))
        code, wanted = oscillator.tracker_code({c: run.vgb for c, run in runs.items()}, low, high)
        if code is not None:
            return code, runs, (low, high)


@dataclass
class Settled:
    """The operating point and how the bench found it."""
    point: OperatingPoint
    in_window: bool
    window: tuple
    provisional: int
    choice: BandChoice
    tails: dict


def settle(runner, guess=None):
    """The lock band, found at a provisional tail trimmed on TRIM_BAND, then the tail code that
    the tracker holds on it at the band's lock VCTRL, as the logic would leave them.

    The walk on the lock band starts at guess, or at the provisional code where none is given;
    band 7 can want a code far from the lock band's (15 against 10 at ss), which costs a round
    of tail runs a code.
    """
    provisional, _, state = trim_tail(runner)
    choice = choose_band(runner, provisional, state)
    start = OperatingPoint(choice.band, provisional, choice.vctrl, state)
    first = provisional if guess is None else guess
    code, tails, window = held_tail(runner, choice.band, choice.vctrl, first, start)
    held = tails[code]
    point = OperatingPoint(choice.band, code, choice.vctrl, held.state, held.swing)
    in_window = bool(window[0] <= held.vgb <= window[1])
    return Settled(point, in_window, window, provisional, choice, tails)


def operating_point(run_dir, header, netlist, vdd=None):
    """The oscillator's settled state at this corner, from its own band choice and tail."""
    return settle(Runner(run_dir, header, netlist, vdd)).point


# ISF runs

def kick_plan(nodes, start, spacing, period, charge_unit):
    """Kicks spread over the cycle, alternating in sign so that drift cancels."""
    kicks, k = [], 0
    for node, (count, share) in nodes.items():
        for j in range(count):
            sign = 1 if j % 2 == 0 else -1
            kicks.append((node, start + k * spacing + period * j / count,
                          sign * share * charge_unit))
            k += 1
    return kicks


def fast_isf(runner, point, period, charge_unit):
    """Fast nodes: kicks a few cycles apart in one run, each read against its own fit."""
    kicks = kick_plan(FAST_NODES, FAST_SETTLE, FAST_SPACING, period, charge_unit)
    stop = kicks[-1][1] + FAST_SPACING
    deck_kicks = [("tp:tn", 0.0, runner.tank_charge(point.swing))]
    paths = node_paths(runner.netlist_text)
    deck_kicks += [(paths[node], t, q) for node, t, q in kicks]
    body = runner.oscillator(point.band, point.itail, point.vctrl, ic=point.state, kicks=deck_kicks)
    times, values = runner.transient("isf_fast", body, ["v(tp)", "v(tn)"], stop, FAST_STEP)
    edges = measure.crossings(times, values["v(tp)"] - values["v(tn)"], 0.0)
    result = {}
    for node in FAST_NODES:
        mine = [(t + KICK_WIDTH / 2, q) for n, t, q in kicks if n == node]
        steps, phases = phase_steps(edges, [t for t, _ in mine], [q for _, q in mine],
                                    FAST_BEFORE, FAST_AFTER)
        result[node] = Sensitivity(phases, steps)
    return result


def slow_run(runner, point, name, kicks, saved):
    """One run of the slow nodes' window from the settled state, with the tank's start kick."""
    start_kick = [("tp:tn", 0.0, runner.tank_charge(point.swing))]
    body = runner.oscillator(point.band, point.itail, point.vctrl, ic=point.state,
                             kicks=start_kick + kicks)
    times, values = runner.transient(name, body, saved, SETTLE + SLOW_WINDOW, SLOW_STEP,
                                     group="isf_slow")
    edges = measure.crossings(times, values["v(tp)"] - values["v(tn)"], 0.0)
    return times, values, edges


def slow_reference(runner, point, vectors):
    """The slow nodes' run without kicks, which also gives the bias points and the period."""
    return slow_run(runner, point, "isf_slow_reference", [], vectors)


def slow_isf(runner, point, period, charge_unit, reference_run, pool):
    """Slow nodes: one run with one kick for each, against the run without kicks.

    These nodes relax over tens of nanoseconds, so the phase moves long after
    the kick, and a second kick in the same run would land on the first one's
    tail. The run without kicks takes the settling oscillator's own drift out
    edge by edge. The kick runs are independent of each other, so they go to
    pool side by side.
    """
    times, reference, edges_reference = reference_run
    paths = node_paths(runner.netlist_text)

    def kick_at(k):
        # Each kick sits half a slot into its share of the cycle. On whole slots, ngspice
        # stopped with "timestep too small" at the clock edge 7 ns after the vp1 and vb2 kicks,
        # at tt and ss, even with no charge in the kick.
        return SETTLE + period * (k % SLOW_SLOTS + 0.5) / SLOW_SLOTS

    def launch(node, k, charge, saved):
        return pool.submit(slow_run, runner, point, f"isf_slow_{node}",
                           [(paths[node], kick_at(k), charge)], ["v(tp)", "v(tn)", *saved])

    def lag_after(node, k, charge, job):
        kick = kick_at(k)
        kicked_times, kicked, edges = job.result()
        count = min(edges_reference.size, edges.size)
        if count < 10 or abs(edges[0] - edges_reference[0]) > period / 4:
            raise NoiseError(f"the kick run on {node} and its reference do not share their edges")
        centre = edges_reference[:count] - kick - KICK_WIDTH / 2
        last = edges_reference[edges_reference < kick][-1]
        phase = 2 * np.pi * ((kick + KICK_WIDTH / 2 - last) / period % 1.0)
        return centre, edges[:count] - edges_reference[:count], phase, kick, kicked_times, kicked

    for node in HOLDING_NODES:
        if f"v({paths[node]})" not in reference:
            raise NoiseError(f"the reference run did not save v({paths[node]})")
    slow_jobs = {node: launch(node, k, share * charge_unit, [])
                 for k, (node, share) in enumerate(SLOW_NODES.items())}
    holding_jobs = {node: launch(node, k, share * charge_unit, [f"v({paths[node]})"])
                    for k, (node, share) in enumerate(HOLDING_NODES.items())}

    result, reached = {}, {}
    for k, (node, share) in enumerate(SLOW_NODES.items()):
        charge = share * charge_unit
        centre, lag, phase, _, _, _ = lag_after(node, k, charge, slow_jobs[node])
        final, tau = relaxed_shift(centre, lag, SLOW_BEFORE, SLOW_EARLY, SLOW_LATE, SLOW_END)
        result[node] = (phase, -2 * np.pi * final[1] / period / charge, tau)
        reached[node] = final[0] / final[1] if final[1] != 0 else float("nan")

    holding = {}
    for k, (node, share) in enumerate(HOLDING_NODES.items()):
        charge = share * charge_unit
        key = f"v({paths[node]})"
        centre, lag, phase, kick, kicked_times, kicked = lag_after(node, k, charge,
                                                                   holding_jobs[node])
        rate = 2 * np.pi * frequency_shift(centre, lag, SLOW_BEFORE, SLOW_LATE) / period / charge
        end = (kick + SLOW_END[0], kick + SLOW_END[1])
        step = (measure.average(kicked_times, kicked[key], *end)
                - measure.average(times, reference[key], *end))
        if step * charge <= 0:
            raise NoiseError(f"the kick on {node} did not move it the kick's way")
        holding[node] = (phase, rate, charge / step)
    return result, reached, holding


def frequency_shift(time, lag, before, window):
    """Relative frequency shift after a kick that holds, from the slope of the edge lag.

    The lag of a node whose kick does not decay within the run grows as a line,
    and its slope (s/s) is the shift over the carrier with the sign flipped, a
    later edge being a lower frequency. Returns the shift as a share of f0.
    """
    def window_of(span):
        inside = (time > span[0]) & (time < span[1])
        if inside.sum() < 4:
            raise NoiseError(f"too few edges in {span[0] * 1e9:g} to {span[1] * 1e9:g} ns")
        return time[inside], lag[inside]

    start = window_of(before)[1]
    if np.ptp(start) > 0.05 * np.ptp(lag):
        raise NoiseError("the edges move before the kick")
    return -np.polyfit(*window_of(window), 1)[0]


def holding_sensitivity(phase, rate, capacitance, conductance):
    """Sensitivity of a node that holds a kick, from its shift rate and its R and C.

    rate is the phase slope per injected charge (rad/s/C) while the charge
    holds. The node lets it go through its own resistance over tau = R C, so
    the whole phase step is rate * tau, rolling off above 1 / (2 pi tau).
    """
    if capacitance <= 0 or conductance <= 0:
        raise NoiseError("a holding node needs a positive capacitance and conductance")
    tau = capacitance / conductance
    return Sensitivity(np.array([phase]), np.array([0.0]), rate * tau, tau)


def relaxed_shift(time, lag, before, early, late, end):
    """Edge lag at the end of a window and extrapolated to a full relaxation.

    The lag after a kick on a slow node approaches its final value as one
    exponential, so its slopes in an early and a late window give the time
    constant, and the late slope times that constant is the lag still to come.
    Returns ((lag at the end, final lag), time constant), the constant being
    zero where the slopes do not decay.
    """
    def window(span):
        inside = (time > span[0]) & (time < span[1])
        if inside.sum() < 4:
            raise NoiseError(f"too few edges in {span[0] * 1e9:g} to {span[1] * 1e9:g} ns")
        return time[inside], lag[inside]

    origin = np.mean(window(before)[1])
    end_time, end_lag = window(end)
    reached = np.mean(end_lag) - origin
    slope_early = np.polyfit(*window(early), 1)[0]
    slope_late = np.polyfit(*window(late), 1)[0]
    moving = abs(slope_early) * (early[1] - early[0]) > 0.01 * abs(reached)
    if not moving or slope_early * slope_late <= 0 or abs(slope_late) >= abs(slope_early):
        return (reached, reached), 0.0
    tau = (np.mean(late) - np.mean(early)) / math.log(slope_early / slope_late)
    remaining = slope_late * math.exp(-(np.mean(end_time) - np.mean(late)) / tau) * tau
    return (reached, reached + remaining), tau


# .noise at the cycle's bias points

def node_value(spec, values, edges, times, grid):
    if isinstance(spec, (int, float)):
        return np.full(len(grid), float(spec))
    key = f"v({spec})"
    if key not in values:
        raise NoiseError(f"the run did not save {key}")
    return samples_on_phases(times, values[key], edges, grid, BIAS_CYCLES)


def densities(runner, source_list, bias):
    """Each source's current density at each bias point, phases by frequencies (A^2/Hz)."""
    lines = []
    for index, source in enumerate(source_list):
        lines += fixture(source, index, runner.netlist_text,
                         {(index, node): bias[(index, node)][0] for node in source.hold})
    # squared densities keep each device's sign, and the header names the devices
    control = [".control", "set sqrnoise", "set wr_vecnames"]
    for j in range(PHASES):
        for index, source in enumerate(source_list):
            for node in source.hold:
                name = f"vhold{index}_{node.lower().replace('.', '_')}"
                control.append(f"alter {name} dc = {bias[(index, node)][j]:.6f}")
        for index, source in enumerate(source_list):
            # noise leaves its integrated plot current, so step back to the spectrum
            control += [f"noise v(out{index}) vsense{index} {NOISE_SWEEP} 1", "setplot previous",
                        f"wrdata {runner.run_dir / f'noise_{index}_{j}.dat'} all",
                        "destroy all"]
    # the sense source's ac 1 gives the admittance at a holding node, for its time constant
    holding = [index for index, source in enumerate(source_list) if source.admittance]
    if holding:
        control += ["unset wr_vecnames", "ac lin 2 1 2"]
        for index in holding:
            control += [f"let conductance{index} = abs(real(vsense{index}#branch))",
                        f"wrdata {runner.run_dir / f'conductance_{index}.dat'} conductance{index}"]
    control.append(".endc")
    text = runner.deck("noise", "\n".join(lines + control), klu=False)
    started = time.monotonic()
    runner.run("noise", text)
    with runner.cost_lock:
        runner.cost["noise"] = (PHASES * len(source_list), time.monotonic() - started)
    result = {}
    for index, source in enumerate(source_list):
        rows = []
        for j in range(PHASES):
            frequency, density = device_sum(runner.run_dir / f"noise_{index}_{j}.dat")
            rows.append(density)
        result[source.name] = (frequency, np.array(rows))
    conductance = {}
    for index in holding:
        conductance[source_list[index].node_into] = read_conductance(
            runner.run_dir / f"conductance_{index}.dat")
    return result, conductance


def read_conductance(path):
    """The conductance (S) in the first row of an ac wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 or not np.all(np.isfinite(data)) or data[0, 1] <= 0:
        raise NoiseError(f"{path}: not a positive conductance")
    return float(data[0, 1])


def device_sum(path):
    """Frequency and the sum of every device's noise contributions in one .noise output.

    A negative contribution is clipped to zero before the sum. The kit's
    g5v0d10v5 was seen to read negative thermal noise when fully on (design
    review, N3), and summed as it is it would cancel other devices' noise.
    """
    try:
        names = path.read_text().splitlines()[0].split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, IndexError, ValueError) as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    if data.shape[1] != len(names) or data.shape[1] % 2 or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: not a noise spectrum")
    columns = {name: data[:, k] for k, name in enumerate(names) if k % 2}
    devices = [name for name in columns
               if name.startswith("onoise") and name != "onoise_spectrum"]
    # a device's total is left out where its parts are listed
    parts = [name for name in devices
             if not any(other.startswith((name + ".", name + "_")) for other in devices)]
    if not parts:
        raise NoiseError(f"{path}: no device contributions")
    return data[:, 0], sum(np.clip(columns[name], 0.0, None) for name in parts)


def split_density(frequency, spectra, f0, offsets):
    """White density at the carrier and excess density at each offset, by phase."""
    if frequency[-1] < f0 or frequency[0] > offsets[0]:
        raise NoiseError("the noise sweep does not span the offsets and the carrier")
    logf = np.log10(frequency)
    white = np.array([10 ** np.interp(np.log10(f0), logf, np.log10(row)) for row in spectra])
    low = np.array([10 ** np.interp(np.log10(offsets), logf, np.log10(row)) for row in spectra])
    return white, low - white[:, None]


@dataclass
class Sensitivity:
    """Phase step per injected charge (rad/C) of one node.

    The fast kicks give its shape over the cycle, and a slow kick the step
    still to come after their windows (excess), which rolls off above the
    corner of the node's relaxation time constant tau.
    """
    phases: np.ndarray
    steps: np.ndarray
    excess: float = 0.0
    tau: float = 0.0

    def on(self, grid, offsets):
        rolloff = 1 / (1 + 2j * np.pi * np.asarray(offsets) * self.tau)
        return on_phases(self.phases, self.steps, grid)[:, None] + self.excess * rolloff[None, :]


def combine(fast, slow):
    """Fast shapes with each slow kick's step beyond the fast shape at its phase."""
    result = dict(fast)
    for node, (phase, step, tau) in slow.items():
        if node in fast:
            shape = fast[node]
            beyond = step - on_phases(shape.phases, shape.steps, [phase])[0]
            result[node] = Sensitivity(shape.phases, shape.steps, beyond, tau)
        else:
            result[node] = Sensitivity(np.array([phase]), np.array([0.0]), step, tau)
    return result


def sensitivity(isf, node_into, node_from, grid, offsets):
    """Phase step per charge of a current from one node into another, phases by offsets."""
    def one(node):
        if node in AC_GROUND:
            return np.zeros((len(grid), len(offsets)))
        if node not in isf:
            raise NoiseError(f"no kicks on node {node}")
        return isf[node].on(grid, offsets)
    return one(node_into) - one(node_from)


def differential_capacitance(netlist_text, f0):
    """Tank capacitance against the coil's differential inductance, for q_max."""
    inductance = 0.0
    coil = subcircuit_lines(netlist_text, "coil")
    values = {}
    for name, words in coil.items():
        if name.startswith("L"):
            values[name] = parse_value(words[3])
            inductance += values[name]
    for name, words in coil.items():
        if name.startswith("K"):
            first, second = words[1].upper(), words[2].upper()
            inductance += 2 * parse_value(words[3]) * math.sqrt(values[first] * values[second])
    if inductance <= 0:
        raise NoiseError("the coil has no inductance")
    return 1 / (inductance * (2 * np.pi * f0) ** 2)


def parse_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?.*", text.lower())
    if not match:
        raise NoiseError(f"cannot read the value {text}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9, None: 1.0}
    return float(match.group(1)) * scale[match.group(2)]


def oscillator_phase_noise(run_dir, header, netlist, point, vdd=None, offsets=OFFSETS,
                           runner=None):
    """Phase noise of the oscillator at a settled operating point (an estimate).

    The ISF of each node comes from charge kicks in transients of the settled
    oscillator, each source's current density from .noise at sixteen bias
    points of its cycle, and L(df) from both by Hajimiri's formulation. The
    decks are written into run_dir, which the caller should keep for this alone.
    """
    runner = runner or Runner(run_dir, header, netlist, vdd)
    vdd = runner.vdd
    offsets = np.asarray(offsets, dtype=float)
    source_list = sources(vdd, runner.netlist_text)
    saved = {f"v({path})" for source in source_list for path in source.hold.values()
             if isinstance(path, str)}
    vectors = ["v(tp)", "v(tn)", *sorted(saved - {"v(tp)", "v(tn)"}),
               "i(vsupply)", "i(vprobe_vco)", "i(vprobe_env)"]

    # period, swing and bias points from the run without kicks come first, so the kicks scale
    # with the tank; then the kick runs and .noise, none of which reads another, run side by side
    period = 1 / F_TARGET
    charge_guess = runner.tank_charge(point.swing)
    reference = slow_reference(runner, point, vectors)
    times, values, edges = reference
    pre = edges[edges < SETTLE]
    f0 = measure.frequency(pre, BIAS_CYCLES)
    tank = values["v(tp)"] - values["v(tn)"]
    swing = measure.peak_amplitude(times, tank, pre[-BIAS_CYCLES - 1], pre[-1])
    q_max = differential_capacitance(runner.netlist_text, f0) * swing

    grid = 2 * np.pi * np.arange(PHASES) / PHASES
    start, stop = pre[-BIAS_CYCLES - 1], pre[-1]
    current = (values["i(vsupply)"] + values["i(vprobe_vco)"] + values["i(vprobe_env)"])
    power = vdd * measure.average(times, current, start, stop)

    bias = {}
    for index, source in enumerate(source_list):
        for node, spec in source.hold.items():
            bias[(index, node)] = node_value(spec, values, pre, times, grid)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        # the two longest runs go first
        fast_job = pool.submit(fast_isf, runner, point, 1 / f0, q_max)
        noise_job = pool.submit(densities, runner, source_list, bias)
        slow, reached, holding = slow_isf(runner, point, period, charge_guess, reference, pool)
        fast = fast_job.result()
        spectra, conductance = noise_job.result()
    isf = combine(fast, slow)

    # the holding node's time constant needs its resistance, which .noise's fixture gives
    track = {}
    for node, (phase, rate, capacitance) in holding.items():
        if node not in conductance:
            raise NoiseError(f"no source reads the conductance at {node}")
        isf[node] = holding_sensitivity(phase, rate, capacitance, conductance[node])
        track[node] = {"mhz_per_v": rate * capacitance / (2 * np.pi) / 1e6,
                       "capacitance_pf": capacitance * 1e12,
                       "resistance_mohm": 1e-6 / conductance[node],
                       "time_constant_us": isf[node].tau * 1e6}

    by_source, by_group, white_by_group = {}, {}, {}
    for source in source_list:
        frequency, rows = spectra[source.name]
        white, low = split_density(frequency, rows, f0, offsets)
        weight = sensitivity(isf, source.node_into, source.node_from, grid, offsets)
        ratio = source.copies * cyclostationary_ratio(weight, white, low, offsets)
        white_only = source.copies * cyclostationary_ratio(weight, white, 0 * low, offsets)
        by_source[source.name] = ratio
        by_group[source.group] = by_group.get(source.group, 0) + ratio
        white_by_group[source.group] = white_by_group.get(source.group, 0) + white_only
    total = sum(by_group.values())
    # Gamma_rms of the fast shape, and Gamma_dc at low offsets with the slow step in it
    gamma = {node: (gamma_rms(on_phases(isf[node].phases, isf[node].steps, grid) * q_max),
                    gamma_dc(isf[node].on(grid, [0.0])[:, 0].real * q_max)) for node in isf}
    return PhaseNoise(
        offsets=offsets, total=to_dbc(total),
        by_group={group: to_dbc(ratio) for group, ratio in by_group.items()},
        white_by_group={group: to_dbc(ratio) for group, ratio in white_by_group.items()},
        by_source={name: to_dbc(ratio) for name, ratio in by_source.items()},
        f0=f0, swing=swing, q_max=q_max, power=power, gamma=gamma, reached=reached,
        time_constants={node: isf[node].tau for node in SLOW_NODES}, cost=dict(runner.cost),
        holding=track)
