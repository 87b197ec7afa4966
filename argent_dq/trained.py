# =============================================================================
# trained.py : block tables and training shared by the lane and model benches
# =============================================================================

import fcntl
import hashlib
import pickle
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Everything the blocks, the model and the training read from the project
SOURCES = ("argent_dq", "bench", "hier", "logic/rtl", "logic/tb", "build/channel")
SOURCE_SUFFIXES = {".py", ".spice", ".sv", ".mem", ".txt"}
STORE = "build/trained"
SAVED = "trained.pickle"


class TrainedError(RuntimeError):
    pass


def without_comments(text):
    """SPICE text less its comment lines, which signoff heads with the bench's name."""
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))


def digest(header_text, netlist_text, gbps, root=ROOT):
    """SHA-256 over the corner header, the cells, the rate and every source file,
    comment lines aside."""
    root = Path(root)
    files = [path for folder in SOURCES for path in sorted((root / folder).rglob("*"))
             if path.is_file() and path.suffix in SOURCE_SUFFIXES
             and "__pycache__" not in path.parts]
    if not files:
        raise TrainedError(f"no sources under {root}")
    hashed = hashlib.sha256()
    for text in (without_comments(header_text), without_comments(netlist_text), str(gbps)):
        hashed.update(text.encode() + b"\0")
    for path in files:
        hashed.update(str(path.relative_to(root)).encode() + b"\0")
        hashed.update(path.read_bytes())
    return hashed.hexdigest()


def load(store):
    """The saved state and codes of a finished run, or None."""
    try:
        saved = pickle.loads((store / SAVED).read_bytes())
    except (OSError, pickle.UnpicklingError, EOFError, AttributeError, ValueError):
        return None
    if not (isinstance(saved, dict) and {"state", "codes"} <= saved.keys()):
        return None
    if not (store / "tables").is_dir():
        return None
    return saved


def once(folder, header_text, netlist_text, gbps, train, root=ROOT):
    """State and codes of train(folder) for this corner, cells and sources.

    The lane and the model bench of one corner need the same blocks, model
    tables and training. The first to come runs train and saves its result
    under build/trained; a lock makes the other wait and then read it, with
    the tables copied into its own folder. Returns (state, codes, store, reused).
    """
    folder = Path(folder)
    key = digest(header_text, netlist_text, gbps, root)
    store = Path(root) / STORE / key[:32]
    store.mkdir(parents=True, exist_ok=True)
    with open(store / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        saved = load(store)
        if saved is not None:
            shutil.copytree(store / "tables", folder / "tables", dirs_exist_ok=True)
            return saved["state"], saved["codes"], store, True

        state, codes = train(folder)
        shutil.copytree(folder / "tables", store / "tables", dirs_exist_ok=True)
        partial = store / (SAVED + ".partial")
        partial.write_bytes(pickle.dumps({"state": state, "codes": codes}))
        partial.replace(store / SAVED)
        return state, codes, store, False
