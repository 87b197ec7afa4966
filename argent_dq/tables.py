# =============================================================================
# tables.py : model tables for the logic and the lane
# =============================================================================

import json
from pathlib import Path

import numpy as np

from argent_dq import legs, model

LEVELS = model.LEVELS
BITS   = 8

# name, line count
MEM_FILES = (
    ("meta", 4),
    ("vref_uv", 64),
    ("zq_pu_node_uv", 3 * (1 << legs.PU_BITS)),
    ("zq_pd_node_uv", (1 << legs.PU_BITS) * (1 << legs.PD_BITS)),
    ("trim_shift_uv", 64),
    ("sampler_shift_uv", 2 * 32),
    ("sample_time_fs", 2 * 2 * 128),
    ("duty_shift_fs", 2 * 128),
    ("eye_window_fs", BITS * LEVELS * 2),
    ("bit_skew_fs", BITS),
)


class TableError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Contents
# -----------------------------------------------------------------------------

def contents(state, codes=None):
    """Every table in SI units, flattened in the order of its .mem file.

    The eye windows are taken with the legs at the codes nearest 240 ohm that
    the block benches found, because the logic reads them before its own ZQ
    loop has run.
    """
    tables = state["tables"]
    codes = codes or {"pu": tables["legs"]["nominal"]["pu"], "pd": tables["legs"]["nominal"]["pd"]}
    if state.get("eye_window") is None:
        state["eye_window"] = model.eye_windows(state, codes)
    windows = state["eye_window"]
    per_bit = np.stack([windows + skew for skew in model.BIT_SKEW])
    zq = tables["zq"]
    return {
        "meta": np.array([tables["vdd"], tables["ui"], tables["vcal"], zq["ref_quarter"]]),
        "vref_uv": np.asarray(tables["vref"]),
        "zq_pu_node_uv": np.concatenate([zq["pu_240"], zq["pu_open"], zq["pu_short"]]),
        "zq_pd_node_uv": np.asarray(zq["pd_node"]).reshape(-1),
        "trim_shift_uv": np.asarray(tables["comparator"]["trim_threshold"]),
        "sampler_shift_uv": np.asarray(tables["sampler_trim"]["shift"]).reshape(-1),
        "sample_time_fs": np.asarray(tables["strobe"]["sample_time"]).reshape(-1),
        "duty_shift_fs": np.asarray(tables["duty"]["shift"]).reshape(-1),
        "eye_window_fs": per_bit.reshape(-1),
        "bit_skew_fs": model.BIT_SKEW.copy(),
    }


def scale(name):
    """Integer unit of a .mem file: uV for volts, fs for seconds."""
    return 1e15 if name.endswith("_fs") else 1e6


def mem_values(name, values):
    if name == "meta":
        return np.rint(np.asarray(values) * np.array([1e6, 1e15, 1e6, 1e6])).astype(np.int64)
    return np.rint(np.asarray(values) * scale(name)).astype(np.int64)


# -----------------------------------------------------------------------------
# Writing and reading
# -----------------------------------------------------------------------------

def write(state, folder, codes=None):
    return write_contents(contents(state, codes), folder)


def write_contents(values, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, count in MEM_FILES:
        array = np.asarray(values[name], dtype=float)
        if array.size != count or not np.all(np.isfinite(array)):
            raise TableError(f"{name}: {array.size} values, {count} expected, or not finite")
        lines = "\n".join(str(int(value)) for value in mem_values(name, array))
        (folder / f"{name}.mem").write_text(lines + "\n")
    document = {name: np.asarray(array, dtype=float).tolist() for name, array in values.items()}
    document["units"] = {"meta": "V, s, V, V", **{name: "s" if name.endswith("_fs") else "V"
                                                for name, _ in MEM_FILES if name != "meta"}}
    (folder / "tables.json").write_text(json.dumps(document))
    return folder


def read(folder):
    """Tables at full precision; a missing, short, garbled or disagreeing file raises."""
    folder = Path(folder)
    path = folder / "tables.json"
    if not path.exists():
        raise TableError(f"missing {path}")
    try:
        document = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise TableError(f"garbled {path}: {exc}") from exc
    result = {}
    for name, count in MEM_FILES:
        if name not in document:
            raise TableError(f"{path} lacks {name}")
        try:
            array = np.asarray(document[name], dtype=float)
        except (TypeError, ValueError) as exc:
            raise TableError(f"{path}: {name} is not a list of numbers") from exc
        if array.ndim != 1 or array.size != count or not np.all(np.isfinite(array)):
            raise TableError(f"{path}: {name} has {array.size} values, {count} expected")

        mem = folder / f"{name}.mem"
        if not mem.exists():
            raise TableError(f"missing {mem}")
        try:
            integers = np.array([int(line) for line in mem.read_text().split()], dtype=np.int64)
        except ValueError as exc:
            raise TableError(f"garbled {mem}: {exc}") from exc
        if integers.size != count:
            raise TableError(f"{mem} holds {integers.size} values, {count} expected")
        if np.any(np.abs(integers - mem_values(name, array)) > 1):
            raise TableError(f"{mem} disagrees with {path}")
        result[name] = array
    result["eye_window"] = result["eye_window_fs"].reshape(BITS, LEVELS, 2)
    result["sample_time"] = result["sample_time_fs"].reshape(2, 2, 128)
    result["duty_shift"] = result["duty_shift_fs"].reshape(2, 128)
    result["zq_pd_node"] = result["zq_pd_node_uv"].reshape(1 << legs.PU_BITS, 1 << legs.PD_BITS)
    result["sampler_shift"] = result["sampler_shift_uv"].reshape(2, 32)
    return result
