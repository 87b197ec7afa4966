# =============================================================================
# ibis.py : IBIS file of the DQ pad and its SPICE view
# =============================================================================

import logging
import re
import sys

import numpy as np

from argent_dq import blocks

# -----------------------------------------------------------------------------
# File layout
# -----------------------------------------------------------------------------

COLUMNS       = ("typ", "min", "max")
CORNERS       = {"typ": "tt", "min": "ss_hot", "max": "ff_cold"}
COMPONENT     = "argent_dq"
PIN           = "DQ"
SELECTOR      = "argent_dq_dq"
DRIVER        = "argent_dq_drv"
ODT           = "argent_dq_odt"
FIXTURE_OHM   = 50.0
DIGITS        = 4           # significant digits of every value in the file
WAVE_STEP     = 2e-12       # s, row spacing of the V-t tables
WAVE_SPAN     = 300e-12     # s, length of the V-t tables
IV_ROWS_MAX   = 100
WAVE_ROWS_MAX = 1000
RAMP_LOW      = 0.2
RAMP_HIGH     = 0.8
SETTLE_SHARE  = 0.03        # of the swing, most a V-t table may move in its first and last rows

# ser4 hands a bit to the pad five UI after its slot at the inputs, and its edge
# begins a few ps ahead of that boundary, so the V-t tables start WAVE_LEAD
# earlier. Benches place the IBIS edges the same way.
SER4_LATENCY_UI = 5
WAVE_LEAD       = 50e-12    # s

IV_KEYWORDS   = ("pulldown", "pullup", "gnd_clamp", "power_clamp")
WAVE_KEYWORDS = ("rising_waveform", "falling_waveform")
SUFFIX = {"T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


class IbisError(ValueError):
    pass


def iv_grid():
    """Table voltages: coarse outside the swing, 12.5 mV over -0.1 to 0.85 V, at most 100 rows."""
    grid = np.concatenate([np.arange(-0.75, -0.1 - 1e-9, 0.05),
                           np.arange(-0.1, 0.85 + 1e-9, 0.0125),
                           np.arange(0.9, 1.5 + 1e-9, 0.1)])
    return np.round(grid, 6)


def wave_grid():
    return np.round(np.arange(0.0, WAVE_SPAN + WAVE_STEP / 2, WAVE_STEP), 15)


# -----------------------------------------------------------------------------
# Tables from transistor sweeps
# -----------------------------------------------------------------------------

def iv_tables(pin, currents, vcc):
    """I-V tables of one corner from DC sweeps of the pad.

    `currents` holds the current into the pin for the driver high, low and
    off, and with ODT on, over the pin voltages `pin`. The driver tables are
    the on states less the off state, so the clamps are counted once. Each
    clamp spans the whole range: the ground clamp holds its value at VDDQ
    above it and the power clamp carries the rest, which is zero below VDDQ.
    Pull-up and power clamp voltages are VDDQ less the pin voltage.
    """
    pin = np.asarray(pin, dtype=float)
    if pin.ndim != 1 or np.any(np.diff(pin) <= 0):
        raise IbisError("sweep voltages must rise")
    grid = iv_grid()
    need = (min(grid[0], vcc - grid[-1]), max(grid[-1], vcc - grid[0]))
    if pin[0] > need[0] + 1e-9 or pin[-1] < need[1] - 1e-9:
        raise IbisError(f"sweep {pin[0]:.3g} to {pin[-1]:.3g} V does not cover "
                        f"{need[0]:.3g} to {need[1]:.3g} V")
    for name in ("high", "low", "off", "odt"):
        if name not in currents or np.shape(currents[name]) != pin.shape \
                or not np.all(np.isfinite(currents[name])):
            raise IbisError(f"sweep {name} is missing or garbled")

    def at(name, volts):
        return np.interp(volts, pin, currents[name])

    def clamps(name):
        ground = at(name, np.minimum(grid, vcc))
        above = vcc - grid
        power = at(name, above) - at(name, np.minimum(above, vcc))
        return ground, power

    driver_ground, driver_power = clamps("off")
    odt_ground, odt_power = clamps("odt")
    return {"pulldown": at("low", grid) - at("off", grid),
            "pullup": at("high", vcc - grid) - at("off", vcc - grid),
            "gnd_clamp": driver_ground, "power_clamp": driver_power,
            "odt_gnd_clamp": odt_ground, "odt_power_clamp": odt_power}


def edge_wave(time, volts, launch):
    """Pad voltage from a bit boundary `launch` over the V-t table span."""
    time = np.asarray(time, dtype=float)
    grid = wave_grid()
    if time[0] > launch or time[-1] < launch + grid[-1]:
        raise IbisError(f"waveform does not cover {launch:.4g} s to {launch + grid[-1]:.4g} s")
    wave = np.interp(launch + grid, time, volts)
    swing = abs(wave[-1] - wave[0])
    head, tail = wave[:3], wave[-10:]
    if swing < 1e-3 or np.ptp(head) > SETTLE_SHARE * swing or np.ptp(tail) > SETTLE_SHARE * swing:
        raise IbisError(f"the edge from {launch:.4g} s starts before the table or has not "
                        f"settled by its end")
    return wave


def ramp(grid, volts):
    """20-80 % swing and time of one V-t table, for [Ramp]."""
    volts = np.asarray(volts, dtype=float)
    start, end = volts[0], volts[-1]
    swing = end - start
    if abs(swing) < 1e-3:
        raise IbisError(f"waveform swings only {swing * 1e3:.3g} mV")
    level = (volts - start) / swing
    times = []
    for fraction in (RAMP_LOW, RAMP_HIGH):
        above = np.nonzero(level >= fraction)[0]
        if above.size == 0 or above[0] == 0:
            raise IbisError(f"waveform never crosses {fraction:.0%} of its swing")
        k = above[0]
        share = (fraction - level[k - 1]) / (level[k] - level[k - 1])
        times.append(grid[k - 1] + share * (grid[k] - grid[k - 1]))
    return abs(swing) * (RAMP_HIGH - RAMP_LOW), times[1] - times[0]


# -----------------------------------------------------------------------------
# Writing
# -----------------------------------------------------------------------------

def number(value):
    value = float(value)
    if not np.isfinite(value):
        raise IbisError(f"value {value} is not finite")
    text = f"{value:.{DIGITS}g}"
    return "0" if float(text) == 0 else text


def row(first, values, width=12):
    return f"{number(first):<{width}}" + "".join(f"{number(v):>{width}}" for v in values)


def _iv_block(keyword, corners, key, header):
    grid = iv_grid()
    lines = [f"[{keyword}]", f"| {header:<10}{'I(typ)':>12}{'I(min)':>12}{'I(max)':>12}"]
    for index, volts in enumerate(grid):
        lines.append(row(volts, [corners[name]["tables"][key][index] for name in COLUMNS]))
    return lines


def _wave_block(keyword, corners, edge, fixture):
    grid = wave_grid()
    fixtures = [0.0 if fixture == "gnd" else corners[name]["vcc"] for name in COLUMNS]
    lines = [f"[{keyword}]", f"R_fixture = {number(FIXTURE_OHM)}",
             f"V_fixture = {number(fixtures[0])}", f"V_fixture_min = {number(fixtures[1])}",
             f"V_fixture_max = {number(fixtures[2])}",
             f"| {'time':<10}{'V(typ)':>12}{'V(min)':>12}{'V(max)':>12}"]
    for index, when in enumerate(grid):
        lines.append(row(when, [corners[name]["waves"][edge][fixture][index] for name in COLUMNS]))
    return lines


def render(corners, vinl, vinh):
    """Text of the IBIS file from the three corners' measurements.

    `corners` maps typ, min and max to dicts with vcc, temp, c_comp_driver,
    c_comp_odt, tables (iv_tables) and waves[rise|fall][gnd|vcc] on wave_grid.
    """
    missing = [name for name in COLUMNS if name not in corners]
    if missing:
        raise IbisError(f"no measurements for the {', '.join(missing)} column")
    if len(iv_grid()) > IV_ROWS_MAX or len(wave_grid()) > WAVE_ROWS_MAX:
        raise IbisError("a table holds more rows than IBIS allows")

    def triple(key):
        return "".join(f"{number(corners[name][key]):>12}" for name in COLUMNS)

    def model_head(name, model_type, c_comp, polarity=()):
        return [f"[Model]          {name}", f"Model_type       {model_type}", *polarity,
                f"Vinl = {number(vinl)}", f"Vinh = {number(vinh)}",
                f"| {'variable':<10}{'typ':>12}{'min':>12}{'max':>12}",
                f"{'C_comp':<12}" + triple(c_comp),
                f"{'[Temperature Range]':<12}" + triple("temp"),
                f"{'[Voltage Range]':<12}" + triple("vcc")]

    def ramp_line(edge, fixture):
        parts = []
        for name in COLUMNS:
            swing, span = ramp(wave_grid(), corners[name]["waves"][edge][fixture])
            parts.append(f"{number(swing)}/{number(span)}")
        return "  ".join(parts)

    lines = [
        "[IBIS Ver]       5.1",
        "[File Name]      argent_dq.ibs",
        "[File Rev]       1.0",
        "[Source]         Generated by bench/ibis_build.py (make ibis) from ngspice transistor",
        "                 benches of the argent-dq schematic netlists with wire loads.",
        "[Notes]          The typ, min and max columns come from the tt, ss_hot and ff_cold",
        "                 corners. Driver codes are those that the logic's ZQ loop finds on",
        "                 each corner's leg tables. Tables are at the die pad, and the package",
        "                 is part of the channel model. Do not edit: rerun make ibis.",
        "[Disclaimer]     A pre-layout model on predictive device models. No compliance with",
        "                 a standard is claimed.",
        "|",
        f"[Component]      {COMPONENT}",
        "[Manufacturer]   argent-dq",
        "[Package]",
        f"| {'variable':<10}{'typ':>12}{'min':>12}{'max':>12}",
        f"{'R_pkg':<12}{'0':>12}{'0':>12}{'0':>12}",
        f"{'L_pkg':<12}{'0':>12}{'0':>12}{'0':>12}",
        f"{'C_pkg':<12}{'0':>12}{'0':>12}{'0':>12}",
        "[Pin]  signal_name  model_name",
        f"{PIN:<7}{PIN:<13}{SELECTOR}",
        f"{'VDDQ':<7}{'VDDQ':<13}POWER",
        f"{'VSS':<7}{'VSS':<13}GND",
        "|",
        f"[Model Selector] {SELECTOR}",
        f"{DRIVER:<16} LVSTL driver after ZQ, ODT off, for writes",
        f"{ODT:<16} Driver off with ODT on at the ZQ pull-down code, for reads",
        "|",
    ]
    lines += model_head(DRIVER, "I/O", "c_comp_driver",
                        ("Polarity         Non-Inverting", "Enable           Active-High"))
    lines += _iv_block("Pulldown", corners, "pulldown", "V")
    lines += _iv_block("Pullup", corners, "pullup", "VDDQ-V")
    lines += _iv_block("GND Clamp", corners, "gnd_clamp", "V")
    lines += _iv_block("POWER Clamp", corners, "power_clamp", "VDDQ-V")
    lines += ["[Ramp]", f"R_load = {number(FIXTURE_OHM)}",
              f"| {'':<10}{'typ':>12}{'min':>22}{'max':>22}",
              f"dV/dt_r          {ramp_line('rise', 'gnd')}",
              f"dV/dt_f          {ramp_line('fall', 'vcc')}"]
    for keyword, edge in (("Rising Waveform", "rise"), ("Falling Waveform", "fall")):
        for fixture in ("gnd", "vcc"):
            lines += _wave_block(keyword, corners, edge, fixture)
    lines += ["|"] + model_head(ODT, "Input", "c_comp_odt")
    lines += _iv_block("GND Clamp", corners, "odt_gnd_clamp", "V")
    lines += _iv_block("POWER Clamp", corners, "odt_power_clamp", "VDDQ-V")
    lines += ["|", "[End]", ""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

UNITS = ("", "V", "A", "s", "F", "H", "ohm", "Ohm", "ohms", "Ohms")


def value(token):
    """An IBIS number: plain, with an exponent, or with a scale suffix (5.7p, 2.1mA)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+))([eE][-+]?\d+)?([a-zA-Z]*)", token)
    if not match:
        raise IbisError(f"'{token}' is not a number")
    mantissa, exponent, letters = match.groups()
    scale = 1.0
    if letters not in UNITS:
        if exponent or letters[0] not in SUFFIX or letters[1:] not in UNITS:
            raise IbisError(f"'{token}' has an unknown suffix")
        scale = SUFFIX[letters[0]]
    return float(mantissa + (exponent or "")) * scale


def _keyword(line):
    match = re.match(r"^\[([^\]]+)\]\s*(.*)$", line)
    if not match:
        return None, None
    return re.sub(r"[ _]+", "_", match.group(1).strip()).lower(), match.group(2).strip()


def _strip(line):
    return line.split("|", 1)[0].rstrip()


def parse(text):
    """Models of an IBIS file, as the SPICE view needs them.

    Returns {model name: {"model_type", "c_comp", "voltage_range", I-V
    tables (voltage and three current columns), "waveforms" (a list of
    rising and falling tables with their fixture)}}. Garbled rows, a table
    without rows and a file without [End] raise.
    """
    lines = text.splitlines()
    if not any(_keyword(line)[0] == "end" for line in lines):
        raise IbisError("no [End]")
    models, model, table, ramp_open = {}, None, None, False
    for line_number, raw in enumerate(lines, 1):
        line = _strip(raw)
        if not line.strip():
            continue
        keyword, rest = _keyword(line)
        where = f"line {line_number}"
        if keyword:
            table, ramp_open = None, False
            if keyword == "model":
                model = {"name": rest, "waveforms": []}
                models[rest] = model
            elif keyword in ("component", "model_selector", "end"):
                model = None
            elif model is not None and keyword in IV_KEYWORDS:
                if keyword in model:
                    raise IbisError(f"{where}: [{keyword}] appears twice in {model['name']}")
                table = model[keyword] = []
            elif model is not None and keyword in WAVE_KEYWORDS:
                table = []
                model["waveforms"].append({"edge": keyword.split("_")[0], "rows": table,
                                           "fixture": {}})
            elif model is not None and keyword in ("voltage_range", "temperature_range"):
                model[keyword] = _triple(rest.split(), where)
            elif model is not None and keyword == "ramp":
                ramp_open = True
            continue
        if model is None or ramp_open:
            continue
        words = line.split()
        if table is not None and words and re.match(r"^[RLCV]_fixture", words[0]):
            item = line.replace("=", " ").split()
            if len(item) != 2 or not model["waveforms"]:
                raise IbisError(f"{where}: garbled fixture line '{line.strip()}'")
            model["waveforms"][-1]["fixture"][item[0].lower()] = value(item[1])
            continue
        if table is not None:
            if len(words) != 4:
                raise IbisError(f"{where}: table row '{line.strip()}' has {len(words)} columns, not 4")
            table.append([value(word) for word in words])
            continue
        key = words[0].lower()
        if key == "model_type":
            model["model_type"] = words[1] if len(words) > 1 else ""
        elif key == "c_comp":
            model["c_comp"] = _triple(words[1:], where)
    for name, model in models.items():
        _check_model(name, model)
    return models


def _triple(words, where):
    if len(words) != 3:
        raise IbisError(f"{where}: expected typ, min and max, found {words}")
    return [value(word) for word in words]


def _check_model(name, model):
    for key in ("model_type", "c_comp", "voltage_range"):
        if key not in model:
            raise IbisError(f"model {name} has no {key}")
    for keyword in IV_KEYWORDS + ("waveforms",):
        if keyword not in model:
            continue
        if keyword == "waveforms":
            for wave in model["waveforms"]:
                _check_rows(name, f"{wave['edge']} waveform", wave["rows"])
                if "r_fixture" not in wave["fixture"] or "v_fixture" not in wave["fixture"]:
                    raise IbisError(f"model {name}: a {wave['edge']} waveform has no fixture")
            continue
        _check_rows(name, keyword, model[keyword])
        model[keyword] = np.array(model[keyword], dtype=float)
    for wave in model["waveforms"]:
        wave["rows"] = np.array(wave["rows"], dtype=float)


def _check_rows(name, what, rows):
    if len(rows) < 2:
        raise IbisError(f"model {name}: {what} has fewer than two rows")
    first = np.array([row_[0] for row_ in rows])
    if np.any(np.diff(first) <= 0):
        raise IbisError(f"model {name}: {what} does not run in rising order")


# -----------------------------------------------------------------------------
# One column of a model, in pin voltages
# -----------------------------------------------------------------------------

class Column:
    """Tables of one model and one column (typ, min or max), ready for SPICE."""

    def __init__(self, models, name, column):
        if name not in models:
            raise IbisError(f"no model {name} in the file")
        if column not in COLUMNS:
            raise IbisError(f"unknown column {column}")
        model = models[name]
        index = COLUMNS.index(column)
        self.name, self.column = name, column
        self.model_type = model["model_type"]
        self.vcc = model["voltage_range"][index]
        self.c_comp = model["c_comp"][index]
        if not self.c_comp > 0 or not self.vcc > 0:
            raise IbisError(f"model {name}: C_comp or VDDQ is not positive in the {column} column")
        self.tables = {key: (model[key][:, 0], model[key][:, 1 + index])
                       for key in IV_KEYWORDS if key in model}
        self.waves = {}
        for wave in model["waveforms"]:
            fixture = wave["fixture"]
            volts = fixture.get(f"v_fixture_{column}", fixture["v_fixture"]) \
                if column != "typ" else fixture["v_fixture"]
            key = (wave["edge"], "gnd" if abs(volts) < 1e-9 else "vcc")
            if key in self.waves:
                raise IbisError(f"model {name}: two {key[0]} waveforms into {key[1]}")
            self.waves[key] = {"time": wave["rows"][:, 0], "volts": wave["rows"][:, 1 + index],
                               "ohm": fixture["r_fixture"], "fixture": volts}

    def current(self, pin):
        """Current into the pin of each I-V table at pin voltages, as the SPICE view has it."""
        pin = np.asarray(pin, dtype=float)
        found = {}
        for key, (volts, amps) in self.tables.items():
            argument = self.vcc - pin if key in ("pullup", "power_clamp") else pin
            found[key] = _extrapolated(argument, volts, amps)
        return found

    def clamp_current(self, pin):
        found = self.current(pin)
        return found.get("gnd_clamp", 0.0) + found.get("power_clamp", 0.0)


def _extrapolated(x, xs, ys):
    """Linear interpolation that continues the end segments, as ngspice's pwl() does."""
    x = np.asarray(x, dtype=float)
    inside = np.interp(x, xs, ys)
    low_slope = (ys[1] - ys[0]) / (xs[1] - xs[0])
    high_slope = (ys[-1] - ys[-2]) / (xs[-1] - xs[-2])
    return np.where(x < xs[0], ys[0] + (x - xs[0]) * low_slope,
                    np.where(x > xs[-1], ys[-1] + (x - xs[-1]) * high_slope, inside))


# -----------------------------------------------------------------------------
# Switching coefficients
# -----------------------------------------------------------------------------

def switching(view):
    """Ku(t) and Kd(t) of each edge from its two fixture waveforms.

    At every row the pin current of the two fixtures, less C_comp's and the
    clamps', equals Ku Ipu(V) + Kd Ipd(V), two equations in Ku and Kd.
    """
    result = {}
    for edge in ("rising", "falling"):
        if (edge, "gnd") not in view.waves or (edge, "vcc") not in view.waves:
            raise IbisError(f"model {view.name}: the {edge} edge needs waveforms into both fixtures")
        ground, supply = view.waves[(edge, "gnd")], view.waves[(edge, "vcc")]
        if ground["time"].shape != supply["time"].shape \
                or np.max(np.abs(ground["time"] - supply["time"])) > 1e-15:
            raise IbisError(f"model {view.name}: the {edge} waveforms have different time rows")
        time = ground["time"]
        rows = []
        for wave in (ground, supply):
            volts = wave["volts"]
            slope = np.gradient(volts, time)
            needed = (wave["fixture"] - volts) / wave["ohm"] - view.c_comp * slope \
                - view.clamp_current(volts)
            tables = view.current(volts)
            if "pullup" not in tables or "pulldown" not in tables:
                raise IbisError(f"model {view.name} has no [Pullup] or [Pulldown]")
            rows.append((tables["pullup"], tables["pulldown"], needed))
        (up_a, down_a, need_a), (up_b, down_b, need_b) = rows
        determinant = up_a * down_b - up_b * down_a
        scale = np.max(np.abs(up_a * down_b)) + np.max(np.abs(up_b * down_a))
        if np.any(np.abs(determinant) < 1e-6 * scale):
            raise IbisError(f"model {view.name}: the {edge} waveforms do not separate Ku and Kd")
        ku = (need_a * down_b - need_b * down_a) / determinant
        kd = (up_a * need_b - up_b * need_a) / determinant
        result[edge] = {"time": time, "ku": ku, "kd": kd}
    return result


def coefficient_waves(coefficients, changes, grid, first_level=0):
    """Ku and Kd over a time grid for a list of (time, level) changes.

    Each edge adds its own change of Ku and Kd, shaped as in its table and
    scaled to the steady values that both edges agree on, so that edges
    closer than a table's length overlap without drifting.
    """
    rising, falling = coefficients["rising"], coefficients["falling"]
    steady = {"ku": (0.5 * (rising["ku"][0] + falling["ku"][-1]),
                     0.5 * (rising["ku"][-1] + falling["ku"][0])),
              "kd": (0.5 * (rising["kd"][0] + falling["kd"][-1]),
                     0.5 * (rising["kd"][-1] + falling["kd"][0]))}
    grid = np.asarray(grid, dtype=float)
    waves = {}
    for key in ("ku", "kd"):
        low, high = steady[key]
        if abs(high - low) < 0.05:
            raise IbisError(f"{key} moves only {high - low:.3g} between low and high")
        shapes = {}
        for level, table in ((1, rising), (0, falling)):
            shape = (table[key] - table[key][0]) / (table[key][-1] - table[key][0])
            shapes[level] = (table["time"], shape)
        total = np.full(grid.shape, high if first_level else low)
        level = first_level
        for when, target in changes:
            if target == level:
                continue
            time, shape = shapes[target]
            step = (high - low) if target else (low - high)
            total += step * np.interp(grid - when, time, shape, left=0.0, right=1.0)
            level = target
        waves[key] = total
    return waves


# -----------------------------------------------------------------------------
# SPICE view
# -----------------------------------------------------------------------------

def _pwl_function(argument, volts, amps):
    pairs = ", ".join(f"{number(v)}, {a:.6g}" for v, a in zip(volts, amps))
    return f"pwl({argument}, {pairs})"


def _source(name, node, time, values):
    return blocks.pwl_points(name, node, _thinned(time, values))


def _thinned(time, values, tolerance=1e-5):
    """Points of a waveform with runs that a straight line covers dropped."""
    keep = [0]
    for index in range(1, len(time) - 1):
        before, after = values[keep[-1]], values[index + 1]
        span = time[index + 1] - time[keep[-1]]
        guess = before + (after - before) * (time[index] - time[keep[-1]]) / span
        if abs(values[index] - guess) > tolerance:
            keep.append(index)
    keep.append(len(time) - 1)
    return [(float(time[k]), float(values[k])) for k in keep]


def pin_current_expression(view, pin, ku=None, kd=None):
    """B-source expression of the current into the pin."""
    terms = []
    for key, (volts, amps) in view.tables.items():
        argument = f"({number(view.vcc)} - v({pin}))" if key in ("pullup", "power_clamp") \
            else f"v({pin})"
        function = _pwl_function(argument, volts, amps)
        weight = {"pullup": ku, "pulldown": kd}.get(key)
        if key in ("pullup", "pulldown"):
            if weight is None:
                continue
            function = f"v({weight}) * {function}"
        terms.append(function)
    if not terms:
        raise IbisError(f"model {view.name} has no I-V table")
    return " +\n+ ".join(terms)


def driver_lines(view, name, pin, changes, end, step=1e-12, first_level=0):
    """Behavioural driver on `pin`: I-V tables, Ku and Kd sources and C_comp."""
    if view.model_type.lower() not in ("i/o", "output", "3-state"):
        raise IbisError(f"model {view.name} is of type {view.model_type}, not a driver")
    grid = np.arange(0.0, end + step / 2, step)
    waves = coefficient_waves(switching(view), changes, grid, first_level)
    ku, kd = f"{name}_ku", f"{name}_kd"
    return [_source(f"{name}_ku", ku, grid, waves["ku"]),
            _source(f"{name}_kd", kd, grid, waves["kd"]),
            f"B{name} {pin} 0 I = " + pin_current_expression(view, pin, ku, kd),
            f"C{name} {pin} 0 {view.c_comp:.6g}"]


def receiver_lines(view, name, pin):
    """Behavioural receiver on `pin`: its clamp tables, here the ODT, and C_comp."""
    return [f"B{name} {pin} 0 I = " + pin_current_expression(view, pin),
            f"C{name} {pin} 0 {view.c_comp:.6g}"]


# -----------------------------------------------------------------------------
# Independent parse
# -----------------------------------------------------------------------------

def independent_check(text, report=sys.stderr):
    """Errors that pyibis-ami's IBIS parser finds in a file, and the models it read.

    A failed parse counts one, every warning one, and every pin whose model,
    or a model its selector lists, is not in the file one more.
    """
    from pyibisami.ibis.parser import parse_ibis_file

    logging.getLogger("pyibisami").setLevel(logging.ERROR)
    status, found = parse_ibis_file(text)
    if status != "Success!":
        print(f"ibis: pyibis-ami parser: {status}", file=report, flush=True)
        return 1, []
    errors = len(found["warnings"])
    for warning in found["warnings"]:
        print(f"ibis: pyibis-ami warning: {warning}", file=report, flush=True)
    models = found["models"]
    selectors = found["model_selectors"]
    if not found["components"] or not models:
        print("ibis: pyibis-ami found no component or no model", file=report, flush=True)
        errors += 1
    for component in found["components"].values():
        for pin, (model, _) in component.pins.items():
            names = [entry[0] for entry in selectors.get(model, [])] or [model]
            for name in names:
                if name not in models:
                    print(f"ibis: pin {pin} names model {name}, which the file lacks",
                          file=report, flush=True)
                    errors += 1
    return errors, sorted(models)
