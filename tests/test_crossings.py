# =============================================================================
# test_crossings.py          generated configuration of the crossed corners
# =============================================================================

import os
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import crossings  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def generated():
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        text, benches = crossings.crossing_config("signoff/whalepump.toml")
    finally:
        os.chdir(cwd)
    return tomllib.loads(text), benches


def test_four_crossed_corners_only():
    config, _ = generated()
    names = [corner["name"] for corner in config["corner"]]
    assert names == [corner["name"] for corner in crossings.CORNERS]
    assert {(c["process"], c["vdd"], c["temp"], c["res"]) for c in config["corner"]} == {
        ("ss", 1.9, -40, "high"), ("ff", 1.7, 85, "low"),
        ("ss", 1.7, -40, "low"), ("ff", 1.9, 85, "high")}
    assert "include" not in config


def test_block_benches_and_their_rows_only():
    config, benches = generated()
    assert benches and all(bench["deck"].startswith("benches/blocks/")
                           for bench in config["bench"])
    assert "regulate" not in benches
    for row in config["spec"]:
        assert row["figure"].split(".")[0] in benches


def test_library_kept():
    config, _ = generated()
    with open(os.path.join(ROOT, "signoff/whalepump.toml"), "rb") as handle:
        original = tomllib.load(handle)
    assert config["library"] == original["library"]
    assert config["cell"] == original["cell"]
