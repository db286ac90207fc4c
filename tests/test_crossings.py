# =============================================================================
# test_crossings.py          generated configuration of the crossed corners
# =============================================================================

import os
import sys
import tomllib

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import crossings  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def generated():
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        text, benches, decks = crossings.crossing_config("signoff/whalepump.toml",
                                                         "build/crossings")
    finally:
        os.chdir(cwd)
    generated.decks = decks
    return tomllib.loads(text), benches


def test_four_crossed_corners_only():
    config, _ = generated()
    names = [corner["name"] for corner in config["corner"]]
    assert names == [corner["name"] for corner in crossings.CORNERS]
    assert {(c["process"], c["vdd"], c["temp"], c["res"]) for c in config["corner"]} == {
        ("ss", 1.9, -40, "high"), ("ff", 1.7, 85, "low"),
        ("ss", 1.7, -40, "low"), ("ff", 1.9, 85, "high")}
    assert "include" not in config


def original():
    with open(os.path.join(ROOT, "signoff/whalepump.toml"), "rb") as handle:
        config = tomllib.load(handle)
    with open(os.path.join(ROOT, config["include"]), "rb") as handle:
        limits = tomllib.load(handle)
    return config, limits


def test_block_and_top_level_benches_and_their_rows_only():
    config, benches = generated()
    for bench in config["bench"]:
        assert (bench["deck"].startswith("benches/blocks/")
                or bench["name"] in crossings.TOP_BENCHES)
    assert "regulate" in benches and "startup" in benches
    assert "standby" not in benches and "recycle" not in benches
    for row in config["spec"]:
        assert row["figure"].split(".")[0] in benches


def test_top_level_benches_keep_their_scripts():
    config, _ = generated()
    source, _ = original()
    kept = {bench["name"]: bench for bench in config["bench"]}
    for bench in source["bench"]:
        if bench["name"] in crossings.TOP_BENCHES and bench["name"] not in crossings.LONGER:
            assert kept[bench["name"]] == bench


def test_regulate_runs_one_microsecond_longer():
    config, _ = generated()
    source, _ = original()
    regulate = {bench["name"]: bench for bench in config["bench"]}["regulate"]
    original_regulate = {bench["name"]: bench for bench in source["bench"]}["regulate"]
    assert regulate["deck"] == "build/crossings/regulate.sp"
    assert regulate["post"] == original_regulate["post"].replace("--stop 1.4e-6", "--stop 2.4e-6")
    deck = generated.decks["build/crossings/regulate.sp"]
    assert "tran 3n 2.4u" in deck and "tran 3n 1.4u" not in deck


def test_longer_bench_without_its_line_fails(tmp_path):
    deck = tmp_path / "regulate.sp"
    deck.write_text("title\n.control\ntran 3n 1.2u\n.endc\n.end\n")
    bench = {"name": "regulate", "deck": str(deck), "post": "measure --stop 1.4e-6"}
    with pytest.raises(ValueError):
        crossings.longer_bench(bench, str(tmp_path))


def test_locked_rows_held_at_every_corner_without_samples():
    config, _ = generated()
    _, limits = original()
    rows = {row["name"]: row for row in config["spec"]}
    for name in ("vpp_low", "vpp_high", "vbb_low", "vbb_high", "vpp_mean",
                 "vbb_mean", "vpp_settle", "vbb_settle"):
        assert name in rows
        assert not {"corners", "samples", "reason"} & rows[name].keys()
    for row in limits["spec"]:
        if row["name"] in rows:
            for key in ("figure", "min", "max", "stretch"):
                assert rows[row["name"]].get(key) == row.get(key)


def test_rows_at_named_corners_left_out():
    config, _ = generated()
    names = {row["name"] for row in config["spec"]}
    assert not {"idd_fast", "vpp_mean_typ", "vbb_mean_typ"} & names


def test_crossing_row():
    locked = ["tt", "ss_cold", "ff_hot"]
    row = {"name": "a", "figure": "b.c", "max": 1, "samples": 6,
           "corners": ["ff_hot", "tt", "ss_cold"], "reason": "every corner"}
    assert crossings.crossing_row(row, locked) == {"name": "a", "figure": "b.c", "max": 1}
    assert crossings.crossing_row(dict(row, corners=["tt"]), locked) is None
    assert crossings.crossing_row({"name": "a", "figure": "b.c", "min": 0}, locked) == {
        "name": "a", "figure": "b.c", "min": 0}


def test_library_kept():
    config, _ = generated()
    with open(os.path.join(ROOT, "signoff/whalepump.toml"), "rb") as handle:
        original = tomllib.load(handle)
    assert config["library"] == original["library"]
    assert config["cell"] == original["cell"]
