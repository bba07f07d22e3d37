import importlib.util
import json
import pathlib
import shutil
import sys
import threading
import time

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
_spec = importlib.util.spec_from_file_location("characterise", ROOT / "tools" / "characterise.py")
char = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(char)


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A copy of the files the key reads, a header that includes one kit file and one of its own, and a netlist."""
    root = tmp_path / "project"
    shutil.copytree(ROOT / "tools", root / "tools", ignore=shutil.ignore_patterns("__pycache__"))
    for name in char.DECK_FILES:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / name, root / name)
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "models.spice").write_text(".param kit_value=1\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    run = tmp_path / "run"
    run.mkdir()
    (run / "corner.spice").write_text(".param corner_value=2\n")
    (run / "header.spice").write_text(f"* tt\n.include {kit}/models.spice\n.include corner.spice\n.temp 27\n")
    (run / "cells.spice").write_text("* The cells of bench model\n.subckt cell a b\nr1 a b 1k\n.ends\n")
    return {"root": root, "kit": kit, "header": run / "header.spice", "netlist": run / "cells.spice"}


def key_of(project, corner="tt", vdd=1.8, bias_scale=1.0):
    return char.cache_key(project["header"], project["netlist"], corner, vdd, bias_scale, project["root"])


def valid_params():
    params = {key: np.ones(count) for key, count in char.FIXED_COUNTS.items()}
    params["ladder"] = np.arange(1.0, 17.0)
    for key in char.KEYS:
        if key.startswith("pulse_") and not key.startswith("pulse_delay"):
            params[key] = np.ones(2 * char.GRID)
    return params


class FakeMeasure:
    """Stands in for the ngspice runs: writes a valid model.par and measured.json, or fails."""

    def __init__(self, fail=False, pause=0.0):
        self.calls = 0
        self.fail = fail
        self.pause = pause

    def __call__(self, header, netlist, corner, vdd, bias_scale, work):
        self.calls += 1
        work = pathlib.Path(work)
        work.mkdir(parents=True, exist_ok=True)
        time.sleep(self.pause)
        (work / "measured.json").write_text(json.dumps({"corner": corner, "calls": self.calls}))
        if self.fail:
            raise char.CharacteriseError("ngspice failed on slicers.spice")
        return char.write_par(work / "model.par", valid_params(), [f"corner {corner}"])


def run_kept(project, cache, work, measure):
    return char.characterise_kept(project["header"], project["netlist"], "tt", 1.8, 1.0, work,
                                  cache=cache, measure=measure, root=project["root"])


def test_same_inputs_give_the_same_key(project):
    first = key_of(project)
    assert len(first) == 64
    assert key_of(project) == first


def test_netlist_title_does_not_change_the_key(project):
    first = key_of(project)
    text = project["netlist"].read_text().replace("bench model", "bench lane")
    project["netlist"].write_text(text)
    assert key_of(project) == first


@pytest.mark.parametrize("change", [
    lambda p: p["netlist"].write_text(p["netlist"].read_text().replace("1k", "2k")),
    lambda p: p["netlist"].write_text(p["netlist"].read_text().replace("r1 a b", "r1 b a")),
    lambda p: p["header"].write_text(p["header"].read_text().replace(".temp 27", ".temp 28")),
    lambda p: (p["header"].parent / "corner.spice").write_text(".param corner_value=3\n"),
    lambda p: (p["root"] / "tools" / "signals.py").write_text((p["root"] / "tools" / "signals.py").read_text() + "\n#\n"),
    lambda p: (p["root"] / "tools" / "clock_char.py").write_text((p["root"] / "tools" / "clock_char.py").read_text() + " "),
    lambda p: (p["root"] / "channel" / "long.spice").write_text((p["root"] / "channel" / "long.spice").read_text() + "\n"),
    lambda p: (p["root"] / "bench" / "tx.spice").write_text((p["root"] / "bench" / "tx.spice").read_text() + "\n"),
], ids=["netlist_value", "netlist_order", "header", "header_include", "signals", "clock_char", "channel", "tx"])
def test_each_input_changes_the_key(project, change):
    first = key_of(project)
    change(project)
    assert key_of(project) != first


@pytest.mark.parametrize("arguments", [
    {"corner": "ss"}, {"vdd": 1.62}, {"vdd": 1.8000001}, {"bias_scale": 1.1}, {"bias_scale": 0.9},
])
def test_corner_vdd_and_bias_scale_change_the_key(project, arguments):
    assert key_of(project, **arguments) != key_of(project)


def test_kit_files_and_unused_modules_are_left_out(project):
    first = key_of(project)
    (project["kit"] / "models.spice").write_text(".param kit_value=5\n")
    (project["root"] / "tools" / "channel_bench.py").write_text("# another bench\n")
    assert key_of(project) == first


def test_missing_include_fails(project):
    project["header"].write_text(project["header"].read_text() + ".include absent.spice\n")
    with pytest.raises(char.CharacteriseError, match="absent.spice"):
        key_of(project)


def test_imported_modules_follow_imports_inside_functions():
    modules = char.imported_modules(ROOT / "tools")
    assert {"characterise", "lane_bench", "clock_char", "signals", "measure"} <= set(modules)
    assert "channel_bench" not in modules


def test_second_call_reads_the_kept_result(project, tmp_path):
    measure = FakeMeasure()
    cache = tmp_path / "cache"
    par, key, kept = run_kept(project, cache, tmp_path / "a", measure)
    assert (par, kept) == (tmp_path / "a" / "model.par", False)
    assert key == key_of(project)
    par, key_again, kept = run_kept(project, cache, tmp_path / "b", measure)
    assert (key_again, kept, measure.calls) == (key, True, 1)
    assert par.read_text() == (tmp_path / "a" / "model.par").read_text()
    assert json.loads((tmp_path / "b" / "measured.json").read_text())["calls"] == 1


def test_failed_characterisation_keeps_nothing(project, tmp_path):
    cache = tmp_path / "cache"
    with pytest.raises(char.CharacteriseError):
        run_kept(project, cache, tmp_path / "a", FakeMeasure(fail=True))
    folder = cache / key_of(project)
    assert sorted(path.name for path in folder.iterdir()) == ["lock"]
    measure = FakeMeasure()
    _, _, kept = run_kept(project, cache, tmp_path / "b", measure)
    assert (kept, measure.calls) == (False, 1)


@pytest.mark.parametrize("damage", [
    lambda folder: (folder / "result.json").unlink(),
    lambda folder: (folder / "model.par").unlink(),
    lambda folder: (folder / "measured.json").write_text("{"),
    lambda folder: (folder / "model.par").write_text((folder / "model.par").read_text()[:-40]),
    lambda folder: (folder / "result.json").write_text("{\"key\": "),
], ids=["no_record", "no_par", "garbled_json", "cut_par", "cut_record"])
def test_half_written_result_is_measured_again(project, tmp_path, damage):
    cache = tmp_path / "cache"
    run_kept(project, cache, tmp_path / "a", FakeMeasure())
    damage(cache / key_of(project))
    measure = FakeMeasure()
    _, _, kept = run_kept(project, cache, tmp_path / "b", measure)
    assert (kept, measure.calls) == (False, 1)
    assert char.kept_result(cache / key_of(project)) is not None


def test_record_of_another_key_is_not_used(project, tmp_path):
    cache = tmp_path / "cache"
    run_kept(project, cache, tmp_path / "a", FakeMeasure())
    folder = cache / key_of(project)
    other = cache / ("0" * 64)
    shutil.copytree(folder, other)
    assert char.kept_result(folder) is not None
    assert char.kept_result(other) is None


def test_benches_started_together_measure_once(project, tmp_path):
    cache = tmp_path / "cache"
    measure = FakeMeasure(pause=0.5)
    results = {}

    def bench(name):
        results[name] = run_kept(project, cache, tmp_path / name, measure)

    threads = [threading.Thread(target=bench, args=(name,)) for name in ("model", "lane")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert measure.calls == 1
    assert sorted(kept for _, _, kept in results.values()) == [False, True]
    assert results["model"][1] == results["lane"][1]
    assert (tmp_path / "model" / "model.par").read_text() == (tmp_path / "lane" / "model.par").read_text()
