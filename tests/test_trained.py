# =============================================================================
# test_trained.py : one training a corner for the lane and model benches
# =============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from argent_dq import trained  # noqa: E402


def project(root):
    for name in ("argent_dq/model.py", "logic/rtl/top.sv", "hier/dq_rx.spice"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(f"{name}\n")
    return root


def trainer(calls, vref=26):
    def train(folder):
        calls.append(folder)
        (folder / "tables").mkdir(parents=True, exist_ok=True)
        (folder / "tables/vref_uv.mem").write_text("175000\n")
        return {"tables": {"vdd": 0.7}}, {"vref": vref, "delay": 99}
    return train


def test_digest_follows_each_input(tmp_path):
    root = project(tmp_path)
    keys = {trained.digest(".temp 25", "cells", 8, root), trained.digest(".temp 125", "cells", 8, root),
            trained.digest(".temp 25", "cells2", 8, root), trained.digest(".temp 25", "cells", 10, root)}
    (root / "logic/rtl/top.sv").write_text("changed\n")
    keys.add(trained.digest(".temp 25", "cells", 8, root))
    assert len(keys) == 5


def test_digest_ignores_comment_lines_only(tmp_path):
    root = project(tmp_path)
    lane = trained.digest(".temp 25", "* The cells of bench lane\nR1 a b 1k", 8, root)
    model = trained.digest(".temp 25", "* The cells of bench model\nR1 a b 1k", 8, root)
    other = trained.digest(".temp 25", "* The cells of bench model\nR1 a b 2k", 8, root)
    assert lane == model != other


def test_digest_without_sources_fails(tmp_path):
    with pytest.raises(trained.TrainedError):
        trained.digest(".temp 25", "cells", 8, tmp_path)


def test_second_bench_reads_the_first(tmp_path):
    root = project(tmp_path / "project")
    calls = []
    first = trained.once(tmp_path / "lane", ".temp 25", "cells", 8, trainer(calls), root)
    second = trained.once(tmp_path / "model", ".temp 25", "cells", 8, trainer(calls, vref=3), root)
    assert len(calls) == 1
    assert (first[3], second[3]) == (False, True)
    assert second[1] == {"vref": 26, "delay": 99}
    assert (tmp_path / "model/tables/vref_uv.mem").read_text() == "175000\n"


def test_other_corner_trains_again(tmp_path):
    root = project(tmp_path / "project")
    calls = []
    trained.once(tmp_path / "lane", ".temp 25", "cells", 8, trainer(calls), root)
    result = trained.once(tmp_path / "model", ".temp 125", "cells", 8, trainer(calls, 30), root)
    assert len(calls) == 2 and result[1]["vref"] == 30 and not result[3]


@pytest.mark.parametrize("damage", ["garbled", "no_tables"])
def test_damaged_store_trains_again(tmp_path, damage):
    root = project(tmp_path / "project")
    calls = []
    store = trained.once(tmp_path / "lane", ".temp 25", "cells", 8, trainer(calls), root)[2]
    if damage == "garbled":
        (store / trained.SAVED).write_bytes(b"not a pickle")
    else:
        (store / "tables/vref_uv.mem").unlink()
        (store / "tables").rmdir()
    result = trained.once(tmp_path / "model", ".temp 25", "cells", 8, trainer(calls, 31), root)
    assert len(calls) == 2 and result[1]["vref"] == 31


def test_failed_training_saves_nothing(tmp_path):
    root = project(tmp_path / "project")

    def train(folder):
        raise RuntimeError("training timed out")

    with pytest.raises(RuntimeError):
        trained.once(tmp_path / "lane", ".temp 25", "cells", 8, train, root)
    store = next((root / trained.STORE).iterdir())
    assert not (store / trained.SAVED).exists()
