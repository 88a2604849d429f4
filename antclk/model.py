"""Edge-by-edge model of the antclk loop: the analog plant as the logic sees it, and a sequencer."""

import bisect
import math
import re
import sys
import tomllib
from dataclasses import MISSING, dataclass, field, fields
from pathlib import Path

import numpy as np

from antclk.measure import MeasureError
from antclk.oscillator import parse_state_table

TWO_PI = 2 * math.pi


class ParamsError(ValueError):
    pass


TRACK_CENTRE = 16
TRACK_TOP = 31
TRACK_CODES = [0, 1, 8, 16, 24, 30, 31]
ITAIL_CODES = 16
# lowest VGB that the model lets a table reach
VGB_FLOOR = 0.05

# osc_temp's cold and hot runs, whose difference in frequency is the set's drift
TEMPERATURE_ENDS_C = (-40.0, 125.0)


@dataclass
class Track:
    """The TRACK varactor at the lock band: offset from the centre code at measured codes, and
    the RC that slews its DAC."""

    codes: list
    offset_hz: list
    tau_s: float

    def __post_init__(self):
        codes, offsets = self.codes, self.offset_hz
        if not isinstance(codes, list) or not all(
                isinstance(c, int) and not isinstance(c, bool) for c in codes):
            raise ParamsError("track.codes must be a list of integer codes")
        if len(codes) < 2 or codes[0] != 0 or codes[-1] != TRACK_TOP or TRACK_CENTRE not in codes:
            raise ParamsError(f"track.codes must run from 0 to {TRACK_TOP} through the centre "
                              f"code {TRACK_CENTRE}")
        _require_list("track.codes", codes, increasing=True)
        _require_list("track.offset_hz", offsets, len(codes), increasing=True)
        if offsets[codes.index(TRACK_CENTRE)] != 0:
            raise ParamsError(f"track.offset_hz must be 0 at the centre code {TRACK_CENTRE}")
        if not _is_number(self.tau_s) or self.tau_s <= 0:
            raise ParamsError(f"track.tau_s must be a positive number, not {self.tau_s!r}")
        self.offset_hz = [float(f) for f in offsets]
        self.tau_s = float(self.tau_s)

    def offset(self, level):
        """Frequency offset at a DAC level in codes, which the RC leaves between codes."""
        return interpolate(level, self.codes, self.offset_hz)


@dataclass
class VgbTable:
    """Settled VGB and its settling time at the tail codes that one bench ran on its lock band at
    one temperature, each code from a settled state."""

    band: int
    temperature_c: float
    codes: list
    vgb_v: list
    settle_codes: list
    settle_s: list

    def __post_init__(self):
        if isinstance(self.band, bool) or not isinstance(self.band, int) or not 0 <= self.band < 16:
            raise ParamsError(f"a VGB table's band must be a band code 0 to 15, not {self.band!r}")
        if not _is_number(self.temperature_c):
            raise ParamsError(f"a VGB table's temperature_c must be a number, not "
                              f"{self.temperature_c!r}")
        where = f"the VGB table at {self.temperature_c:g} C"
        for name in ("codes", "settle_codes"):
            codes = getattr(self, name)
            if not isinstance(codes, list) or not all(
                    isinstance(c, int) and not isinstance(c, bool) and 0 <= c < ITAIL_CODES
                    for c in codes):
                raise ParamsError(f"{where}: {name} must list tail codes 0 to {ITAIL_CODES - 1}")
            _require_list(f"{where}: {name}", codes, increasing=True)
        # two codes at least, so that the table has a slope to extend beyond them
        if len(self.codes) < 2:
            raise ParamsError(f"{where}: codes needs two or more measured codes")
        if not self.settle_codes:
            raise ParamsError(f"{where}: settle_codes needs one or more measured codes")
        _require_list(f"{where}: vgb_v", self.vgb_v, len(self.codes), positive=True)
        _require_list(f"{where}: settle_s", self.settle_s, len(self.settle_codes), positive=True)
        self.temperature_c = float(self.temperature_c)
        self.vgb_v = [float(v) for v in self.vgb_v]
        self.settle_s = [float(t) for t in self.settle_s]

    def vgb_at(self, code, vdd):
        """VGB at a code: between measured codes on the line through them, beyond them on the
        line through the nearest two, held within VGB_FLOOR and the supply."""
        codes, values = self.codes, self.vgb_v
        j = min(max(bisect.bisect_right(codes, code) - 1, 0), len(codes) - 2)
        slope = (values[j + 1] - values[j]) / (codes[j + 1] - codes[j])
        return min(max(values[j] + slope * (code - codes[j]), VGB_FLOOR), vdd)

    def settle_at(self, code):
        """The settling time of the nearest code measured, the lower one where two are as near."""
        nearest = min(range(len(self.settle_codes)),
                      key=lambda k: (abs(self.settle_codes[k] - code), self.settle_codes[k]))
        return self.settle_s[nearest]

    def moved(self, vgb=None, settle_s=None):
        """A copy with each measured VGB passed through vgb, and every settling time settle_s."""
        return VgbTable(band=self.band, temperature_c=self.temperature_c, codes=list(self.codes),
                        vgb_v=[vgb(v) if vgb else v for v in self.vgb_v],
                        settle_codes=list(self.settle_codes),
                        settle_s=[settle_s or t for t in self.settle_s])


@dataclass
class Params:
    corner: str
    temperature_c: float
    vdd: float
    f_ref: float
    ratio: int

    # pump: up and down current against VCTRL
    pump_vctrl_v: list
    pump_up_a: list
    pump_down_a: list
    hold_vctrl_v: float

    # filter, with the oscillator's VCTRL input capacitance beside C2
    r_ohm: float
    c1_f: float
    c2_f: float
    oscillator_input_f: float

    # oscillator: f(VCTRL) of the preset band and its neighbours, every band at one VCTRL
    band: int
    tuning_vctrl_v: list
    tuning_bands: list
    tuning_f_hz: list
    band_vctrl_v: float
    band_f_hz: list

    # divider and detector
    divider_delay_s: float
    reset_overlap_s: float
    lock_win_delay_s: float

    # monitors
    vlo_v: float
    vmid_v: float
    vhi_v: float
    vgb_low_v: float
    vgb_high_v: float

    # duty corrector
    duty_mid_pct: float
    duty_pct_per_code: float
    comparator_offset_pct: float

    # charge that the pump's switches put on VCTRL each time the detector resets
    pump_charge_c: list = field(default_factory=list)

    # noise densities, one-sided, on one frequency grid; an empty list is a source not measured
    noise_frequency_hz: list = field(default_factory=list)
    oscillator_noise_dbc_hz: list = field(default_factory=list)
    pump_noise_a2_hz: list = field(default_factory=list)
    filter_noise_v2_hz: list = field(default_factory=list)
    reference_noise_s2_hz: list = field(default_factory=list)

    # the lock band's drift from the osc_temp bench; None until it is measured
    drift_hz_per_c: float = None

    # VGB's slope with temperature at the kept tail code; None where the bench did not measure it
    vgb_v_per_c: float = None

    # TRACK, from the oscillator bench; None until it is measured
    track: Track = None

    # settled VGB and its settling time against the tail code, one table for each temperature
    # measured
    vgb_tables: list = field(default_factory=list)

    def __post_init__(self):
        check(self)

    @property
    def c2_total_f(self):
        return self.c2_f + self.oscillator_input_f

    @property
    def f_target(self):
        return self.ratio * self.f_ref

    def __setattr__(self, name, value):
        # The lookup tables are built from the fields, so any assignment drops them. A list
        # changed in place is not seen, so a table's source is changed by assigning it whole.
        object.__setattr__(self, name, value)
        object.__setattr__(self, "_tables", {})

    def _table(self, key, build):
        tables = self._tables
        if key not in tables:
            tables[key] = build()
        return tables[key]

    def _pump_table(self):
        # Past the measured levels each current falls linearly to zero at the rail that its
        # switch pulls to, so the pump cannot drive VCTRL beyond the supply.
        levels = [0.0, *self.pump_vctrl_v, self.vdd]
        up = [self.pump_up_a[0], *self.pump_up_a, 0.0]
        down = [0.0, *self.pump_down_a, self.pump_down_a[-1]]
        return levels, up, down

    def pump_currents(self, vctrl):
        levels, up, down = self._table("pump", self._pump_table)
        return interpolate(vctrl, levels, up), interpolate(vctrl, levels, down)

    def pump_charge(self, vctrl):
        if not self.pump_charge_c:
            return 0.0
        return float(np.interp(vctrl, self.pump_vctrl_v, self.pump_charge_c))

    def band_curve(self, band):
        """f(VCTRL) of a band: its own curve where measured, else the nearest band's moved by the
        difference of the two at band_vctrl_v."""
        nearest = min(self.tuning_bands, key=lambda measured: (abs(measured - band), measured))
        curve = np.asarray(self.tuning_f_hz[self.tuning_bands.index(nearest)])
        return curve + (self.band_f_hz[band] - self.band_f_hz[nearest])

    def _band_table(self, band):
        grid = np.asarray(self.tuning_vctrl_v)
        curve = self.band_curve(band)
        slopes = np.diff(curve) / np.diff(grid)
        middles = (grid[1:] + grid[:-1]) / 2
        return grid.tolist(), curve.tolist(), middles.tolist(), slopes.tolist()

    def frequency(self, band, vctrl, temperature=None):
        """Oscillator frequency, with straight ends beyond the table."""
        grid, curve, _, _ = self._table(band, lambda: self._band_table(band))
        if vctrl < grid[0]:
            f = curve[0] + (vctrl - grid[0]) * (curve[1] - curve[0]) / (grid[1] - grid[0])
        elif vctrl > grid[-1]:
            f = curve[-1] + (vctrl - grid[-1]) * (curve[-1] - curve[-2]) / (grid[-1] - grid[-2])
        else:
            f = interpolate(vctrl, grid, curve)
        return float(f + self.drift(temperature))

    def drift(self, temperature):
        """Frequency offset at a temperature from the set's own, along the measured drift."""
        if temperature is None or temperature == self.temperature_c:
            return 0.0
        if self.drift_hz_per_c is None:
            raise ParamsError(f"the {self.corner} set has no measured drift (drift_hz_per_c), so "
                              f"it cannot run at {temperature:g} C, away from its own "
                              f"{self.temperature_c:g} C")
        return self.drift_hz_per_c * (temperature - self.temperature_c)

    def gain(self, band, vctrl):
        """Local slope of f(VCTRL), from the table's neighbouring points."""
        _, _, middles, slopes = self._table(band, lambda: self._band_table(band))
        return interpolate(vctrl, middles, slopes)

    def track_offset(self, level):
        """TRACK's frequency offset at a DAC level; a set without a TRACK table has only the
        centre code."""
        if self.track is None:
            if level != TRACK_CENTRE:
                raise ParamsError("this parameter set has no [track] table")
            return 0.0
        return self.track.offset(level)

    def lock_vctrl(self, band=None, temperature=None):
        """VCTRL at which the band runs at 32 f_ref."""
        band = self.band if band is None else band
        low, high = -1.0, self.vdd + 1.0
        offset = self.drift(temperature)
        for _ in range(60):
            middle = (low + high) / 2
            if self.frequency(band, middle) + offset < self.f_target:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def _vgb_rows(self):
        # each table's VGB and settling time at every code, by temperature
        rows = []
        for table in self.vgb_tables:
            rows.append((table.temperature_c,
                         [table.vgb_at(code, self.vdd) for code in range(ITAIL_CODES)],
                         [table.settle_at(code) for code in range(ITAIL_CODES)]))
        return rows

    def _vgb_between(self, temperature):
        """The two tables about a temperature and the weight of the second; the nearest two
        where it lies beyond them."""
        rows = self._table("vgb", self._vgb_rows)
        temperatures = [row[0] for row in rows]
        j = min(max(bisect.bisect_right(temperatures, temperature) - 1, 0), len(rows) - 2)
        weight = (temperature - temperatures[j]) / (temperatures[j + 1] - temperatures[j])
        return rows[j], rows[j + 1], weight

    def vgb(self, itail, temperature=None):
        """Settled VGB at a tail code. Between the tables' temperatures it is interpolated, and
        beyond them extended along the nearest two; a set with one table moves it along the
        measured slope of the kept code instead."""
        temperature = self.temperature_c if temperature is None else temperature
        rows = self._table("vgb", self._vgb_rows)
        if len(rows) == 1:
            own, values, _ = rows[0]
            if temperature == own:
                return values[itail]
            if self.vgb_v_per_c is None:
                raise ParamsError(f"the {self.corner} set has one VGB table and no measured VGB "
                                  f"slope (vgb_v_per_c), so it cannot run at {temperature:g} C, "
                                  f"away from the table's {own:g} C")
            return min(max(values[itail] + self.vgb_v_per_c * (temperature - own), VGB_FLOOR),
                       self.vdd)
        first, second, weight = self._vgb_between(temperature)
        vgb = first[1][itail] + weight * (second[1][itail] - first[1][itail])
        return min(max(vgb, VGB_FLOOR), self.vdd)

    def vgb_settle(self, itail, temperature=None):
        """VGB's settling time at a tail code, interpolated between the tables' temperatures and
        held at the nearest beyond them."""
        temperature = self.temperature_c if temperature is None else temperature
        rows = self._table("vgb", self._vgb_rows)
        if len(rows) == 1:
            return rows[0][2][itail]
        first, second, weight = self._vgb_between(temperature)
        weight = min(max(weight, 0.0), 1.0)
        return first[2][itail] + weight * (second[2][itail] - first[2][itail])

    @property
    def slowest_vgb_settle_s(self):
        """The longest settling time measured in any table."""
        return max(max(table.settle_s) for table in self.vgb_tables)

    def save(self, path, header):
        """Write a TOML file headed by comment lines."""
        lines = [f"# {line}".rstrip() for line in header.strip().splitlines()] + [""]
        for item in fields(self):
            if item.name not in ("track", "vgb_tables") and getattr(self, item.name) is not None:
                lines.append(f"{item.name} = {toml_value(getattr(self, item.name))}")
        if self.track is not None:
            lines += ["", "[track]"]
            lines += [f"{item.name} = {toml_value(getattr(self.track, item.name))}"
                      for item in fields(Track)]
        for table in self.vgb_tables:
            lines += ["", "[[vgb_tables]]"]
            lines += [f"{item.name} = {toml_value(getattr(table, item.name))}"
                      for item in fields(VgbTable)]
        Path(path).write_text("\n".join(lines) + "\n")


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return repr(value)
    if isinstance(value, (list, tuple)):
        items = [toml_value(item) for item in value]
        if value and isinstance(value[0], (list, tuple)):
            return "[\n  " + ",\n  ".join(items) + ",\n]"
        return "[" + ", ".join(items) + "]"
    raise ParamsError(f"cannot write {value!r} to TOML")


def interpolate(x, points, values):
    """np.interp for one number on plain lists, which is several times faster per call."""
    if x <= points[0]:
        return float(values[0])
    if x >= points[-1]:
        return float(values[-1])
    j = bisect.bisect_right(points, x) - 1
    slope = (values[j + 1] - values[j]) / (points[j + 1] - points[j])
    return float(slope * (x - points[j]) + values[j])


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _require_list(name, values, size=None, positive=False, increasing=False):
    if not isinstance(values, list) or not all(_is_number(v) for v in values):
        raise ParamsError(f"{name} must be a list of numbers")
    if size is not None and len(values) != size:
        raise ParamsError(f"{name} must hold {size} values, not {len(values)}")
    if positive and any(v <= 0 for v in values):
        raise ParamsError(f"{name} must be positive")
    if increasing and any(b <= a for a, b in zip(values, values[1:])):
        raise ParamsError(f"{name} must increase")


def check(params):
    """Reject a parameter set that the model cannot run on."""
    for item in fields(Params):
        value = getattr(params, item.name)
        if item.name == "track":
            if value is not None and not isinstance(value, Track):
                raise ParamsError(f"track must be a TRACK table, not {value!r}")
        elif item.name == "vgb_tables":
            if not isinstance(value, list) or not value or not all(
                    isinstance(table, VgbTable) for table in value):
                raise ParamsError("vgb_tables must hold one or more VGB tables")
        elif item.name in ("drift_hz_per_c", "vgb_v_per_c") and value is None:
            pass
        elif item.type is float:
            if not _is_number(value):
                raise ParamsError(f"{item.name} must be a number, not {value!r}")
            setattr(params, item.name, float(value))
        elif item.type is int and (isinstance(value, bool) or not isinstance(value, int)):
            raise ParamsError(f"{item.name} must be an integer, not {value!r}")
        elif item.type is str and not isinstance(value, str):
            raise ParamsError(f"{item.name} must be a string, not {value!r}")
        elif item.type is list and not isinstance(value, list):
            raise ParamsError(f"{item.name} must be a list, not {value!r}")

    for name in ("vdd", "f_ref", "r_ohm", "c1_f", "c2_f", "divider_delay_s", "reset_overlap_s",
                 "lock_win_delay_s"):
        if getattr(params, name) <= 0:
            raise ParamsError(f"{name} must be positive")
    if params.oscillator_input_f < 0:
        raise ParamsError("oscillator_input_f must not be negative")
    if params.ratio < 1:
        raise ParamsError("ratio must be positive")

    _require_list("pump_vctrl_v", params.pump_vctrl_v, increasing=True)
    if len(params.pump_vctrl_v) < 2:
        raise ParamsError("pump_vctrl_v needs two or more points")
    _require_list("pump_up_a", params.pump_up_a, len(params.pump_vctrl_v), positive=True)
    _require_list("pump_down_a", params.pump_down_a, len(params.pump_vctrl_v), positive=True)
    if params.pump_charge_c:
        _require_list("pump_charge_c", params.pump_charge_c, len(params.pump_vctrl_v))

    _require_list("tuning_vctrl_v", params.tuning_vctrl_v, increasing=True)
    if len(params.tuning_vctrl_v) < 3:
        raise ParamsError("tuning_vctrl_v needs three or more points")
    if not params.tuning_bands or not all(
            isinstance(b, int) and not isinstance(b, bool) and 0 <= b < 16
            for b in params.tuning_bands):
        raise ParamsError("tuning_bands must list band codes 0 to 15")
    if not 0 <= params.band < 16 or params.band not in params.tuning_bands:
        raise ParamsError(f"the preset band {params.band} has no tuning curve")
    if len(params.tuning_f_hz) != len(params.tuning_bands):
        raise ParamsError("tuning_f_hz needs one curve for each of tuning_bands")
    for band, curve in zip(params.tuning_bands, params.tuning_f_hz):
        name = f"the tuning curve of band {band}"
        _require_list(name, curve, len(params.tuning_vctrl_v), positive=True, increasing=True)
    _require_list("band_f_hz", params.band_f_hz, 16, positive=True)
    params.vgb_tables.sort(key=lambda table: table.temperature_c)
    temperatures = [table.temperature_c for table in params.vgb_tables]
    if len(set(temperatures)) != len(temperatures):
        raise ParamsError(f"vgb_tables holds two tables at one temperature: {temperatures}")
    if not params.vlo_v < params.vmid_v < params.vhi_v:
        raise ParamsError("the monitor thresholds must be in the order VLO, VMID, VHI")
    if not params.vgb_low_v < params.vgb_high_v:
        raise ParamsError("the VGB window must have its low threshold below its high one")

    _require_list("noise_frequency_hz", params.noise_frequency_hz, positive=True,
                  increasing=True)
    for name in ("oscillator_noise_dbc_hz", "pump_noise_a2_hz", "filter_noise_v2_hz",
                 "reference_noise_s2_hz"):
        values = getattr(params, name)
        _require_list(name, values, positive=name != "oscillator_noise_dbc_hz")
        if values and len(values) != len(params.noise_frequency_hz):
            raise ParamsError(f"{name} must hold one value for each of noise_frequency_hz")


def load_params(path, track=True):
    """Read a parameter set from a TOML file written by Params.save. Its [track] table is
    required unless track is False, as for the model bench's own set before TRACK is copied in."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ParamsError(f"cannot read {path}: {error}") from error
    known = [item.name for item in fields(Params)]
    unknown = sorted(set(data) - set(known))
    if unknown:
        raise ParamsError(f"{path}: unknown keys {unknown}")
    missing = [item.name for item in fields(Params)
               if item.name not in data and item.default_factory is MISSING
               and item.default is MISSING]
    if missing:
        raise ParamsError(f"{path}: missing keys {missing}")
    if "track" in data:
        data["track"] = track_table(data["track"], path)
    elif track:
        raise ParamsError(f"{path}: no [track] table")
    if "vgb_tables" not in data:
        raise ParamsError(f"{path}: no [[vgb_tables]] table")
    data["vgb_tables"] = [vgb_table(table, path) for table in data["vgb_tables"]] \
        if isinstance(data["vgb_tables"], list) else data["vgb_tables"]
    return Params(**data)


def vgb_table(table, where):
    if not isinstance(table, dict):
        raise ParamsError(f"{where}: each of vgb_tables must be a table")
    names = [item.name for item in fields(VgbTable)]
    if sorted(table) != sorted(names):
        raise ParamsError(f"{where}: a [[vgb_tables]] table must hold exactly {', '.join(names)}")
    return VgbTable(**table)


def track_table(table, where):
    if not isinstance(table, dict):
        raise ParamsError(f"{where}: track must be a table")
    names = [item.name for item in fields(Track)]
    if sorted(table) != sorted(names):
        raise ParamsError(f"{where}: the [track] table must hold exactly {', '.join(names)}")
    return Track(**table)


TRACK_FIGURES = [f"track_offset_c{code}_mhz" for code in TRACK_CODES if code != TRACK_CENTRE]


def track_from_osc(log):
    """The TRACK table from the figures that the oscillator bench printed in its run log."""
    found = {}
    for name in TRACK_FIGURES + ["track_tau_us"]:
        values = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if not values:
            raise ParamsError(f"the oscillator run printed no {name}")
        try:
            found[name] = float(values[-1])
        except ValueError:
            raise ParamsError(f"the oscillator run printed {name} = {values[-1]}") from None
    offsets = [0.0 if code == TRACK_CENTRE else found[f"track_offset_c{code}_mhz"] * 1e6
               for code in TRACK_CODES]
    return Track(codes=list(TRACK_CODES), offset_hz=offsets, tau_s=found["track_tau_us"] * 1e-6)


def drift_from_osc_temp(log):
    """The lock band's slope with temperature from the drift that the osc_temp bench printed in
    its run log, the frequency at -40 C less that at 125 C."""
    values = re.findall(r"^\s*drift_mhz\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if not values:
        raise ParamsError("the osc_temp run printed no drift_mhz")
    try:
        drift = float(values[-1])
    except ValueError:
        raise ParamsError(f"the osc_temp run printed drift_mhz = {values[-1]}") from None
    if not math.isfinite(drift):
        raise ParamsError(f"the osc_temp run printed drift_mhz = {values[-1]}")
    cold, hot = TEMPERATURE_ENDS_C
    return -drift * 1e6 / (hot - cold)


def vgb_tables_from_log(log):
    """One VGB table for each temperature from the '# vgb_state' lines that a bench printed in
    its run log: settled VGB at each code run, and the settling time where the run measured one
    (a code whose step was too small to time prints nan)."""
    try:
        states = parse_state_table(log)
    except MeasureError as error:
        raise ParamsError(f"the run's VGB table: {error}") from None
    rows = {}
    for row in states:
        rows.setdefault(row["temp"], []).append(row)
    tables = []
    for temperature, found in sorted(rows.items()):
        bands = {row["band"] for row in found}
        if len(bands) != 1:
            raise ParamsError(f"the VGB table at {temperature:g} C holds bands {sorted(bands)}")
        by_code = {}
        for row in found:
            if row["code"] in by_code:
                raise ParamsError(f"the VGB table at {temperature:g} C holds code {row['code']} "
                                  "twice")
            by_code[row["code"]] = row
        codes = sorted(by_code)
        timed = [code for code in codes if math.isfinite(by_code[code]["settle_ns"])]
        tables.append(VgbTable(band=bands.pop(), temperature_c=temperature, codes=codes,
                               vgb_v=[by_code[code]["vgb_v"] for code in codes],
                               settle_codes=timed,
                               settle_s=[by_code[code]["settle_ns"] * 1e-9 for code in timed]))
    return tables


def merge_vgb_tables(own, other):
    """Tables of another bench added to a set's own. At a temperature that both measured on one
    band the codes are joined, the other bench's taking the place of the set's own where both ran
    a code, because its runs settle where the model bench's are read at 400 ns. A table on
    another band at a temperature already measured is left out. Returns the tables and a note of
    what was left out."""
    merged = {table.temperature_c: table for table in own}
    notes = []
    for table in other:
        mine = merged.get(table.temperature_c)
        if mine is None:
            merged[table.temperature_c] = table
            continue
        if mine.band != table.band:
            notes.append(f"the table on band {table.band} at {table.temperature_c:g} C is left "
                         f"out, as the set's own is on band {mine.band} there")
            continue
        vgb = dict(zip(mine.codes, mine.vgb_v)) | dict(zip(table.codes, table.vgb_v))
        settle = (dict(zip(mine.settle_codes, mine.settle_s))
                  | dict(zip(table.settle_codes, table.settle_s)))
        merged[table.temperature_c] = VgbTable(
            band=mine.band, temperature_c=mine.temperature_c, codes=sorted(vgb),
            vgb_v=[vgb[code] for code in sorted(vgb)], settle_codes=sorted(settle),
            settle_s=[settle[code] for code in sorted(settle)])
    return [merged[temperature] for temperature in sorted(merged)], notes


# Parameters from block runs

def filter_from_impedance(frequency, impedance):
    """R, C1 and C2 of the filter from its impedance at VCTRL over frequency.

    The admittance is j w C2 + j w C1 / (1 + j w R C1); the fit starts from
    its asymptotes and must match every point within 5 %.
    """
    from scipy.optimize import least_squares

    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.size < 6 or not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        raise ParamsError("the filter's impedance needs six or more finite points")
    admittance = 1 / impedance
    omega = 2 * np.pi * frequency
    low, high = np.argmin(frequency), np.argmax(frequency)
    c_total = admittance[low].imag / omega[low]
    c2 = admittance[high].imag / omega[high]
    r = 1 / max(admittance[high].real, 1e-12)
    if not (c_total > c2 > 0 and r > 0):
        raise ParamsError("the filter's impedance is not that of R and C1 beside C2")

    def residual(values):
        r, c1, c2 = np.exp(values)
        model = 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    fitted = least_squares(residual, np.log([r, c_total - c2, c2]))
    if not fitted.success or np.max(np.abs(residual(fitted.x))) > 0.05:
        raise ParamsError("the filter's impedance does not fit R, C1 and C2 within 5 %")
    return tuple(float(v) for v in np.exp(fitted.x))


def temperature_slope(value, temperature, other_value, other_temperature):
    """Change of a settled value per degree, from runs at two temperatures."""
    if not all(_is_number(v) for v in (value, temperature, other_value, other_temperature)):
        raise ParamsError("a temperature slope needs two finite values at two temperatures")
    if abs(other_temperature - temperature) < 1.0:
        raise ParamsError("a temperature slope needs runs at two different temperatures")
    return (other_value - value) / (other_temperature - temperature)


def pump_from_pulses(widths, charges):
    """Up and down current and the charge injected each cycle, from runs at three skews.

    Each run gives its UP and DN pulse widths and the charge of one cycle,
    I_up w_up - I_down w_down + q.
    """
    widths = np.asarray(widths, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if widths.shape != (3, 2) or charges.shape != (3,) or not np.all(np.isfinite(widths)):
        raise ParamsError("the pump needs UP and DN widths and a charge at three skews")
    rows = np.column_stack([widths[:, 0], -widths[:, 1], np.ones(3)])
    if abs(np.linalg.det(rows)) < 1e-30:
        raise ParamsError("the pump's three skews do not give independent pulse widths")
    up, down, charge = np.linalg.solve(rows, charges)
    return float(up), float(down), float(charge)


def sampled_timing_density(frequency, voltage_density, slew, f_ref):
    """Timing noise of an edge from a node's voltage noise and its slew at the crossing.

    The edge samples the noise once a reference period, so what lies above
    f_ref / 2 folds into the band below it as a flat density.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(voltage_density, dtype=float) / slew ** 2
    folded = frequency > f_ref / 2
    if not np.any(folded) or np.all(folded):
        raise ParamsError("the noise must reach both below and above half the reference")
    alias = np.trapezoid(density[folded], frequency[folded]) * 2 / f_ref
    return np.where(folded, density, density + alias)


# Plant

@dataclass
class Controls:
    band: int = 8
    itail: int = 0
    hold_vctrl: bool = True
    hold_vgb: bool = True
    en: bool = False
    duty_code: int = 32
    chop: bool = False
    track: int = TRACK_CENTRE
    track_set: bool = True


@dataclass
class Observations:
    fb_edges: list
    fb_falls: list
    lock_win: bool
    vlo: bool
    vmid: bool
    vhi: bool
    vgb_lo: bool
    vgb_hi: bool
    cmp: bool
    phase_error_s: float
    vctrl: float
    frequency_hz: float
    vgb: float
    track_offset_hz: float = 0.0


class Plant:
    """Every analog block of the loop, advanced one reference period at a time.

    Time runs from the first REF rising edge. Within a period the plant goes
    from event to event (REF, FB, the detector's reset) and in between solves
    the filter exactly with the pump current held at its value for the segment.
    The oscillator's phase is counted in FB cycles, and FB switches one
    divider delay after the phase passes a whole or half cycle.
    """

    # longest segment while a pump current flows, so that I(VCTRL) and f(VCTRL) follow VCTRL
    PUMP_SEGMENT = 50e-12

    def __init__(self, params, temperature=None):
        self.params = params
        self.temperature = params.temperature_c if temperature is None else temperature
        self.ref_present = True
        self.ref_frequency_hz = params.f_ref
        self.frequency_offset_hz = 0.0

        self.time = 0.0
        self.vctrl = params.hold_vctrl_v
        self.zero = params.hold_vctrl_v
        self.phase = 0.25
        self.vgb = params.vdd
        self.track_level = float(TRACK_CENTRE)
        self.track_offset_hz = 0.0
        self.up = False
        self.down = False
        self.reset_at = math.inf
        self.xor_since = None
        self.fb_pending = []
        self.last_fb_rise = -math.inf
        self.fb_rises, self.fb_falls, self.lock_win = [], [], False
        self.controls = Controls()

        # reference watch: FB rises since REF's last level change, and the hold it sets
        self.fb_since_ref = 0
        self.watch = False

    # oscillator

    def frequency(self, vctrl=None):
        vctrl = self.vctrl if vctrl is None else vctrl
        return (self.params.frequency(self.controls.band, vctrl, self.temperature)
                + self.frequency_offset_hz + self.track_offset_hz)

    def start_in_lock(self, vctrl, fb_offset_s, controls=None):
        """Settled at vctrl with the pump idle; the first FB rise is fb_offset_s from the REF
        edge at time 0 (negative when FB leads)."""
        self.controls = controls or Controls(band=self.params.band, itail=0, hold_vctrl=False,
                                             hold_vgb=False, en=True)
        self.vgb = self.params.vgb(self.controls.itail, self.temperature)
        self.track_level = float(self.controls.track)
        self.track_offset_hz = self.params.track_offset(self.track_level)
        self.vctrl = self.zero = vctrl
        self.up = self.down = False
        self.reset_at = math.inf
        self.xor_since = None
        self.fb_pending = []
        self.fb_since_ref = 0
        self.watch = False
        delay = self.params.divider_delay_s
        per_second = self.frequency() / self.params.ratio
        if fb_offset_s >= 0:
            # the tank's whole cycle one divider delay before FB's rise
            self.time = 0.0
            self.last_fb_rise = -math.inf
            crossing = fb_offset_s - delay
            self.phase = -per_second * crossing
            if crossing < 0:
                self.fb_pending = [(fb_offset_s, True)]
            return
        self.time = fb_offset_s
        self.phase = per_second * delay
        self.last_fb_rise = fb_offset_s
        self.down = True
        self.xor_since = fb_offset_s
        self._run_until(0.0)

    # one reference period

    def cycle(self, controls):
        params = self.params
        self.controls = controls
        period = 1 / self.ref_frequency_hz
        start = self.time
        self.fb_rises, self.fb_falls, self.lock_win = [], [], False
        if self.xor_since is not None and start - self.xor_since > params.lock_win_delay_s:
            self.lock_win = True

        if controls.hold_vctrl:
            self.vctrl = params.hold_vctrl_v
        if controls.track_set:
            self.track_level = float(controls.track)
        self.track_offset_hz = params.track_offset(self.track_level)
        last_before = self.last_fb_rise
        if self.ref_present:
            self._ref_edge()
            self._run_until(start + period / 2)
            self._ref_falls()
        self._run_until(start + period)
        if self.xor_since is not None and self.time - self.xor_since > params.lock_win_delay_s:
            self.lock_win = True

        # VGB's first-order settling towards its hold or trimmed value
        target = params.vdd if controls.hold_vgb else params.vgb(controls.itail, self.temperature)
        settle = params.vgb_settle(controls.itail, self.temperature)
        self.vgb = target + (self.vgb - target) * math.exp(-period / settle)

        # TRACK's DAC node through its RC, or straight from the DAC while bypassed
        offset = self.track_offset_hz
        if not controls.track_set and self.track_level != controls.track:
            if params.track is None:
                raise ParamsError("this parameter set has no [track] table")
            decay = math.exp(-period / params.track.tau_s)
            self.track_level = controls.track + (self.track_level - controls.track) * decay

        # FB's rise nearest this period's REF edge
        rises = [last_before] + [t for t in self.fb_rises if t - start <= period / 2]
        nearest = min(rises, key=lambda t: abs(t - start))
        phase_error = nearest - start if self.ref_present and math.isfinite(nearest) else math.nan

        duty = params.duty_mid_pct + params.duty_pct_per_code * (controls.duty_code - 32)
        seen = duty - 50 if controls.en else 0.0
        if controls.chop:
            seen = -seen
        return Observations(
            fb_edges=[t - start for t in self.fb_rises],
            fb_falls=[t - start for t in self.fb_falls],
            lock_win=self.lock_win,
            vlo=self.vctrl > params.vlo_v,
            vmid=self.vctrl > params.vmid_v,
            vhi=self.vctrl > params.vhi_v,
            vgb_lo=self.vgb < params.vgb_low_v,
            vgb_hi=self.vgb > params.vgb_high_v,
            cmp=seen + params.comparator_offset_pct > 0,
            phase_error_s=phase_error,
            vctrl=self.vctrl,
            frequency_hz=self.frequency(),
            vgb=self.vgb,
            track_offset_hz=offset,
        )

    # detector

    def _ref_edge(self):
        self.fb_since_ref = 0
        if self.watch or self.reset_at < math.inf:
            return
        self.up = True
        self._detector_changed()

    def _ref_falls(self):
        # the watch lets go only while REF is low, so the detector restarts idle
        self.fb_since_ref = 0
        self.watch = False

    def _fb_edge(self, rising):
        if not rising:
            self.fb_falls.append(self.time)
            return
        self.fb_rises.append(self.time)
        self.last_fb_rise = self.time
        self.fb_since_ref += 1
        if self.fb_since_ref > 1:
            # a second FB rise within one REF level: the reference is lost, and the watch
            # holds both detector flip-flops in reset
            self.watch = True
            self.up = self.down = False
            self.reset_at = math.inf
            self.xor_since = None
        if self.watch or self.reset_at < math.inf:
            return
        self.down = True
        self._detector_changed()

    def _detector_changed(self):
        if self.up and self.down:
            if self.xor_since is not None and self.time - self.xor_since > \
                    self.params.lock_win_delay_s:
                self.lock_win = True
            self.xor_since = None
            self.reset_at = self.time + self.params.reset_overlap_s
        elif self.up or self.down:
            self.xor_since = self.time

    def _reset(self):
        self.up = self.down = False
        self.reset_at = math.inf
        if not self.controls.hold_vctrl:
            self.vctrl += self.params.pump_charge(self.vctrl) / self.params.c2_total_f

    def pump_current(self):
        """Net current into VCTRL; while VCTRL is held both currents go to the dummy node."""
        if self.controls.hold_vctrl:
            return 0.0
        up, down = self.params.pump_currents(self.vctrl)
        return up * self.up - down * self.down

    # events within a period

    def _run_until(self, stop):
        while True:
            pending = min(self.fb_pending)[0] if self.fb_pending else math.inf
            event = min(pending, self.reset_at, stop)
            pumping = self.up or self.down
            if pumping and not self.controls.hold_vctrl:
                event = min(event, self.time + self.PUMP_SEGMENT)
            crossing = self._crossing_before(event)
            if crossing is not None:
                self._advance(crossing - self.time)
                self.phase = round(self.phase * 2) / 2
                rising = self.phase % 1 == 0
                self.fb_pending.append((self.time + self.params.divider_delay_s, rising))
                self.fb_pending.sort()
                continue
            self._advance(event - self.time)
            if event == stop and pending > stop and self.reset_at > stop:
                break
            if event == self.reset_at:
                self._reset()
            elif event == pending:
                _, rising = self.fb_pending.pop(0)
                self._fb_edge(rising)
        self.time = stop

    def _crossing_before(self, stop):
        """Time of the next whole or half FB cycle of the tank's phase, if before stop."""
        target = math.floor(self.phase * 2 + 1e-9) / 2 + 0.5
        duration = stop - self.time
        if duration <= 0 or self._phase_after(duration) < target:
            return None
        low, high = 0.0, duration
        guess = (target - self.phase) * self.params.ratio / self.frequency()
        guess = min(max(guess, low), high)
        for _ in range(60):
            excess = self._phase_after(guess) - target
            if abs(excess) < 1e-12:
                break
            if excess > 0:
                high = guess
            else:
                low = guess
            slope = self.frequency(self._state_after(guess)[0]) / self.params.ratio
            step = guess - excess / slope
            guess = step if low < step < high else (low + high) / 2
        return self.time + guess

    # filter and oscillator over one segment

    def _state_after(self, duration):
        """VCTRL and the zero node after duration, and the integral of VCTRL over it.

        The pump current I is constant over the segment. The charge on both
        capacitors grows as I t, and the voltage across R relaxes with
        tau = R C1 C2 / (C1 + C2) towards I R C1 / (C1 + C2).
        """
        params = self.params
        r, c1, c2 = params.r_ohm, params.c1_f, params.c2_total_f
        v0, z0 = self.vctrl, self.zero
        if self.controls.hold_vctrl:
            hold = params.hold_vctrl_v
            decay = math.exp(-duration / (r * c1))
            return hold, hold + (z0 - hold) * decay, hold * duration
        current = self.pump_current()
        total = c1 + c2
        tau = r * c1 * c2 / total
        u_end = current * r * c1 / total
        u0 = v0 - z0
        decay = math.exp(-duration / tau)
        charge = c2 * v0 + c1 * z0
        u = u_end + (u0 - u_end) * decay
        v = (charge + current * duration + c1 * u) / total
        integral = (charge * duration + current * duration ** 2 / 2
                    + c1 * (u_end * duration + (u0 - u_end) * tau * (1 - decay))) / total
        return v, v - u, integral

    def _phase_after(self, duration):
        """The tank's phase in FB cycles after duration, f(VCTRL) taken to first order."""
        v0 = self.vctrl
        _, _, integral = self._state_after(duration)
        gain = self.params.gain(self.controls.band, v0)
        cycles = self.frequency(v0) * duration + gain * (integral - v0 * duration)
        return self.phase + cycles / self.params.ratio

    def _advance(self, duration):
        if duration <= 0:
            return
        phase = self._phase_after(duration)
        self.vctrl, self.zero, _ = self._state_after(duration)
        self.phase = phase
        self.time += duration


# Sequencer

@dataclass
class SequenceResult:
    lock_us: float
    ready_us: float
    band: int
    itail: int
    duty_code: int
    cal_fail: bool
    itail_in_window: bool


class Sequencer:
    """What the logic does from reset, counted in reference cycles (CLK62 is every second one)."""

    RESET_CYCLES = 63
    TAIL_SETTLE = 32
    TAIL_DWELL = 32
    TAIL_WAIT = 208
    HOLD_CYCLES = 16
    TRIAL_CYCLES = 200
    LOCK_WINDOW = 64
    DUTY_DWELL = 8
    TRACK_WINDOW = 128
    TRACK_WAIT_WINDOWS = 32

    def __init__(self, plant):
        self.plant = plant
        self.controls = Controls()
        self.cycles = 0
        self.observations = None
        self.drift = False
        self.track_steps = []
        self._untrack()

    def _untrack(self):
        """TRACK back to its centre with the RC bypassed, as in reset and every search."""
        self.tracking = False
        self.controls.track = TRACK_CENTRE
        self.controls.track_set = True
        self.track_cycle = 0
        self.track_wait = 0
        self.above_all = self.below_all = True

    def run(self, cycles):
        for _ in range(cycles):
            self.observations = self.plant.cycle(self.controls)
            self.cycles += 1
            if self.tracking:
                self._track(self.observations)
        return self.observations

    def _track(self, seen):
        """One step toward VMID after a window with VCTRL outside VLO to VHI throughout, then
        no decision while the RC slews the step in."""
        controls = self.controls
        # the logic samples the monitors on CLK62, every second reference cycle
        if self.track_cycle % 2 == 1:
            self.above_all = self.above_all and seen.vhi
            self.below_all = self.below_all and not seen.vlo
        self.track_cycle += 1
        if self.track_cycle < self.TRACK_WINDOW:
            return
        above, below = self.above_all, self.below_all
        self.track_cycle = 0
        self.above_all = self.below_all = True
        if self.track_wait > 0:
            self.track_wait -= 1
        elif above or below:
            code = controls.track + (1 if above else -1)
            if 0 <= code <= TRACK_TOP:
                controls.track = code
                self.track_wait = self.TRACK_WAIT_WINDOWS
                self.track_steps.append((self.cycles, code))
            else:
                self.drift = True

    def microseconds(self):
        return self.cycles / self.plant.ref_frequency_hz * 1e6

    def sequence(self, max_cycles=5000):
        controls = self.controls
        self._untrack()

        # reset: bias on, both holds, output off, lowest tail code
        self.run(self.RESET_CYCLES)

        # start: VGB released, tail walked from its lowest code
        controls.hold_vgb = False
        in_window = self.walk()

        # band search: successive approximation on VMID, then the neighbour
        code = 0
        for bit in (8, 4, 2, 1):
            trial = code | bit
            slow = self._trial(trial).vmid
            code = trial & ~bit if slow else trial
        inside = {trial: self.last_window}
        other = code if slow else trial + 1
        if other < 16:
            self._trial(other)
            inside[other] = self.last_window
        # the search's own result first, its neighbour when only that one is in the window
        kept = [band for band in (code, trial if code != trial else other)
                if inside.get(band)]
        if not kept:
            return SequenceResult(math.nan, math.nan, controls.band, controls.itail,
                                  controls.duty_code, True, in_window)
        if controls.band != kept[0]:
            controls.hold_vctrl = True
            controls.band = kept[0]
            self.run(self.HOLD_CYCLES)
            controls.hold_vctrl = False

        # lock: a 64-cycle window with LOCK_WIN clear and the FB count within 1
        clean = 0
        while clean < self.LOCK_WINDOW:
            if self.cycles >= max_cycles:
                return SequenceResult(math.nan, math.nan, controls.band, controls.itail,
                                      controls.duty_code, False, in_window)
            seen = self.run(1)
            clean = 0 if seen.lock_win or abs(len(seen.fb_edges) - 1) > 1 else clean + 1
        lock_us = self.microseconds()
        self.tracking = True
        controls.track_set = False

        # output on, duty calibrated with the chopper in each state and the codes averaged
        controls.en = True
        codes = []
        for chop in (False, True):
            controls.chop = chop
            value = 0
            for bit in (32, 16, 8, 4, 2, 1):
                controls.duty_code = value | bit
                high = self.run(self.DUTY_DWELL).cmp
                # a higher code lowers the duty; chop inverts what the comparator sees
                if high != chop:
                    value |= bit
            codes.append(value)
        controls.duty_code = round(sum(codes) / 2)
        self.run(self.DUTY_DWELL)
        return SequenceResult(lock_us, self.microseconds(), controls.band, controls.itail,
                              controls.duty_code, False, in_window)

    def walk(self):
        """The tail from its lowest code, as the logic walks it: up one code a short dwell while VGB
        reads above its window; from the first read below VGB_HI, down one code a settling wait
        until VGB reads above VGB_HI, then the code above, given back where it settles below
        VGB_LO. Returns whether VGB ended inside the window."""
        controls = self.controls
        top = ITAIL_CODES - 1
        controls.itail = 0
        self.run(self.TAIL_SETTLE)
        while True:
            seen = self.run(self.TAIL_DWELL)
            if not (seen.vgb_hi and controls.itail < top):
                break
            controls.itail += 1

        # VGB starts each wait down below VGB_HI, so a read above it ends that wait
        armed = not seen.vgb_hi
        if armed and controls.itail > 0:
            controls.itail -= 1
        upper_low = None
        while True:
            code = controls.itail
            seen = self._tail_wait(lambda seen: armed and seen.vgb_hi)
            if seen.vgb_hi:
                if code == top:
                    return False
                if upper_low is None:
                    controls.itail = code + 1
                    return self._tail_check()
                if not upper_low:
                    controls.itail = code + 1
                return not upper_low
            if code == 0:
                return not seen.vgb_lo
            upper_low = seen.vgb_lo
            controls.itail = code - 1
            armed = True

    def _tail_check(self):
        """The code above a settled read over VGB_HI: kept where it settles no lower than VGB_LO,
        with the codes above it while it settles over VGB_HI."""
        controls = self.controls
        while True:
            code = controls.itail
            seen = self._tail_wait(lambda seen: seen.vgb_lo)
            if seen.vgb_lo:
                controls.itail = code - 1
                return False
            if not seen.vgb_hi:
                return True
            if code == ITAIL_CODES - 1:
                return False
            controls.itail = code + 1

    def _tail_wait(self, early):
        """The settling wait, read on CLK62, every second reference cycle; it ends at the first
        read that decides."""
        for _ in range(self.TAIL_WAIT // 2):
            seen = self.run(2)
            if early(seen):
                break
        return seen

    def _trial(self, band):
        """VCTRL re-held at the hold tap, then the loop closed for 1.6 us on the band."""
        controls = self.controls
        controls.band = band
        controls.hold_vctrl = True
        self.run(self.HOLD_CYCLES)
        controls.hold_vctrl = False
        seen = self.run(self.TRIAL_CYCLES)
        self.last_window = seen.vlo and not seen.vhi
        return seen


def lock_time_us(params, temperature=None):
    plant = Plant(params, temperature)
    return Sequencer(plant).sequence()


def band_across_temperature(params, start, end):
    """Band that the sequence keeps at one temperature and its lock VCTRL at another; NaN where
    the search fails at the first."""
    result = lock_time_us(params, start)
    if result.cal_fail or not math.isfinite(result.lock_us):
        return result.band, math.nan
    return result.band, params.lock_vctrl(result.band, end)


# Loop in the frequency domain

def loop_figures(params, band=None, temperature=None):
    """Icp, Kvco and the lock VCTRL that set the small-signal loop."""
    band = params.band if band is None else band
    vctrl = params.lock_vctrl(band, temperature)
    up, down = params.pump_currents(vctrl)
    return (up + down) / 2, params.gain(band, vctrl), vctrl


def open_loop(params, frequency_hz, band=None, temperature=None):
    """G(s) = Icp Kvco Z(s) / (N s), delayed by half a reference period and the divider."""
    icp, kvco, _ = loop_figures(params, band, temperature)
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    z = 1 / (s * params.c2_total_f + 1 / (params.r_ohm + 1 / (s * params.c1_f)))
    delay = 0.5 / params.f_ref + params.divider_delay_s
    return icp * kvco * z / (params.ratio * s) * np.exp(-s * delay)


FREQUENCY_GRID = np.logspace(3, 9, 6001)


def bandwidth_hz(params, **where):
    """Closed-loop -3 dB frequency of the jitter transfer G / (1 + G)."""
    g = open_loop(params, FREQUENCY_GRID, **where)
    magnitude = np.abs(g / (1 + g))
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("no -3 dB point of the jitter transfer between 1 kHz and 1 GHz")
    k = below[0]
    return float(np.exp(np.interp(-1 / math.sqrt(2), -magnitude[k - 1:k + 1],
                                  np.log(FREQUENCY_GRID[k - 1:k + 1]))))


def phase_margin_deg(params, **where):
    """180 degrees plus the open loop's phase where its gain falls through one."""
    g = open_loop(params, FREQUENCY_GRID, **where)
    below = np.nonzero(np.abs(g) < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("no unity-gain crossing between 1 kHz and 1 GHz")
    k = below[0]
    crossing = np.interp(0.0, -np.log(np.abs(g[k - 1:k + 1])), FREQUENCY_GRID[k - 1:k + 1])
    phase = np.angle(open_loop(params, crossing, **where), deg=True)
    return float(180 + phase)


# Jitter

JITTER_BAND = (10e3, 100e6)


def jitter_densities(params, **where):
    """Each source's output timing density in s^2/Hz on the noise grid, shaped by its transfer.

    In lock the pump conducts only for the detector's reset overlap. A current
    i on the pump's output stands for a reference timing error i / (Icp f_ref).
    """
    f = np.asarray(params.noise_frequency_hz)
    if f.size == 0:
        return {}
    icp, kvco, _ = loop_figures(params, **where)
    g = open_loop(params, f, **where)
    tracking = np.abs(g / (1 + g)) ** 2
    rejection = np.abs(1 / (1 + g)) ** 2
    f_out = params.f_target
    densities = {}
    if params.oscillator_noise_dbc_hz:
        phase = 2 * 10 ** (np.asarray(params.oscillator_noise_dbc_hz) / 10)
        densities["oscillator"] = phase / (TWO_PI * f_out) ** 2 * rejection
    if params.pump_noise_a2_hz:
        # Gating by a share d of the period keeps d^2 of the density at its own frequency
        # and folds d - d^2 of it down from the reference's harmonics, taken at f_ref.
        share = params.reset_overlap_s * params.f_ref
        if not 0 < share < 1:
            raise ValueError(f"the pump conducts for {share:.3g} of the period")
        pump = np.asarray(params.pump_noise_a2_hz)
        harmonics = np.exp(np.interp(math.log(params.f_ref), np.log(f), np.log(pump)))
        current = share ** 2 * pump + (share - share ** 2) * harmonics
        densities["pump"] = current / (icp * params.f_ref) ** 2 * tracking
    if params.filter_noise_v2_hz:
        vctrl = np.asarray(params.filter_noise_v2_hz)
        densities["filter"] = vctrl * (kvco / (f * f_out)) ** 2 / (TWO_PI ** 2) * rejection
    if params.reference_noise_s2_hz:
        densities["reference"] = np.asarray(params.reference_noise_s2_hz) * tracking
    return densities


SOURCES = ("oscillator", "pump", "filter", "reference")


def jitter_s(params, **where):
    """Integrated rms jitter from 10 kHz to 100 MHz, and each source's share of its square.

    Raises when a source has no density, so a jitter figure never leaves one out.
    """
    densities = jitter_densities(params, **where)
    missing = [name for name in SOURCES if name not in densities]
    if missing:
        raise ValueError(f"no noise density for {', '.join(missing)}")
    f = np.asarray(params.noise_frequency_hz)
    if f[0] > JITTER_BAND[0] or f[-1] < JITTER_BAND[1]:
        raise ValueError("the noise grid does not span 10 kHz to 100 MHz")
    band = np.logspace(math.log10(JITTER_BAND[0]), math.log10(JITTER_BAND[1]), 2001)
    variances = {}
    for name, density in densities.items():
        on_band = np.exp(np.interp(np.log(band), np.log(f), np.log(density)))
        variances[name] = float(np.trapezoid(on_band, band))
    total = sum(variances.values())
    return math.sqrt(total), {name: value / total for name, value in variances.items()}


# Phase step

def step_response(params, vctrl, step_s, cycles):
    """FB minus REF at each reference edge after FB is made step_s early from lock at vctrl."""
    plant = Plant(params)
    plant.start_in_lock(vctrl, -step_s)
    controls = Controls(band=params.band, hold_vctrl=False, hold_vgb=False, en=True)
    return np.array([plant.cycle(controls).phase_error_s for _ in range(cycles)])


def departure_pct(model, run, step):
    """Largest difference of the model's trajectory from a run's, as a share of the step."""
    model = np.asarray(model, dtype=float)
    run = np.asarray(run, dtype=float)
    if run.size == 0 or model.size < run.size:
        raise ValueError(f"the model covers {model.size} of the run's {run.size} cycles")
    difference = np.abs(model[:run.size] - run)
    if not np.all(np.isfinite(difference)):
        raise ValueError("the trajectories hold values that are not numbers")
    return float(np.max(difference) / abs(step) * 100)


def high_capacitance_low_gain(params, kvco_hz_per_v, corner):
    """The same bank at a lower gain: every curve turned about the monitor's VMID until the
    preset band's slope at its lock point is kvco_hz_per_v."""
    grid = np.asarray(params.tuning_vctrl_v)
    data = {item.name: getattr(params, item.name) for item in fields(Params)}
    turned = params
    for _ in range(6):
        scale = kvco_hz_per_v / turned.gain(turned.band, turned.lock_vctrl())
        curves = []
        for curve in turned.tuning_f_hz:
            middle = np.interp(params.vmid_v, grid, curve)
            curves.append([float(middle + scale * (f - middle)) for f in curve])
        data.update(corner=corner, tuning_f_hz=curves)
        turned = Params(**data)
    return turned


def main(arguments):
    command = arguments[0] if arguments else ""
    if command == "low-gain" and len(arguments) == 4:
        source, kvco, target = arguments[1], float(arguments[2]) * 1e6, arguments[3]
        params = high_capacitance_low_gain(load_params(source), kvco, "high_cap_low_kvco")
        params.save(target, f"Generated by `python3 -m antclk.model {' '.join(arguments)}`\n"
                            f"from {source}: the same bank, blocks, drift and TRACK table, with\n"
                            f"every tuning curve turned about VMID to {kvco / 1e6:g} MHz/V at the "
                            f"preset band's lock point.")
        return 0
    if command == "copy" and len(arguments) == 6:
        source, osc_log, osc_temp_log, run, target = arguments[1:]
        params = load_params(source, track=False)
        logs = []
        for path in (osc_log, osc_temp_log):
            try:
                logs.append(Path(path).read_text())
            except OSError as error:
                raise ParamsError(f"cannot read {path}: {error}") from error
        params.track = track_from_osc(logs[0])
        params.drift_hz_per_c = drift_from_osc_temp(logs[1])
        params.vgb_tables, notes = merge_vgb_tables(params.vgb_tables,
                                                    vgb_tables_from_log(logs[1]))
        params.save(target, f"Parameters of the antclk model at {params.corner}, measured by the "
                            f"model bench\n(benches/model.py), with the [track] table from the "
                            f"oscillator bench (benches/osc.sp)\nand the drift and the VGB tables "
                            f"at -40 and 125 C from the osc_temp bench (benches/osc_temp.py), in\n"
                            f"`{run}`,\nand copied here by `python3 -m antclk.model copy`."
                            + "".join(f"\nNote: {note}." for note in notes))
        return 0
    if command == "figures" and len(arguments) == 2:
        params = load_params(arguments[1])
        icp, kvco, vctrl = loop_figures(params)
        print(f"lock_vctrl_v = {vctrl:.4f}")
        print(f"icp_ua = {icp * 1e6:.2f}")
        print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
        print(f"bw_mhz = {bandwidth_hz(params) / 1e6:.3f}")
        print(f"pm_deg = {phase_margin_deg(params):.2f}")
        result = lock_time_us(params)
        print(f"lock_us = {result.lock_us:.3f}")
        print(f"band = {result.band}")

        # one band across the junction range, where the set carries osc_temp's drift
        if params.drift_hz_per_c is not None:
            cold, hot = TEMPERATURE_ENDS_C
            for name, start, end in (("cold_to_hot", cold, hot), ("hot_to_cold", hot, cold)):
                kept, vctrl = band_across_temperature(params, start, end)
                if math.isfinite(vctrl):
                    print(f"{name}_band = {kept}")
                    print(f"{name}_vctrl_v = {vctrl:.4f}")
                else:
                    print(f"{name}: the search fails at {start:g} C", file=sys.stderr)
        return 0
    print("usage: python3 -m antclk.model figures PARAMS.toml\n"
          "       python3 -m antclk.model low-gain SOURCE.toml KVCO_MHZ_PER_V TARGET.toml\n"
          "       python3 -m antclk.model copy SOURCE.toml OSC_RUN.log OSC_TEMP_RUN.log RUN "
          "TARGET.toml",
          file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
