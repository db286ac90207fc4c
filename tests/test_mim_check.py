# =============================================================================
# test_mim_check.py          corrected technology file and value reading
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import mim_check  # noqa: E402

PLANES = """tech
planes
end
planeorder well 0
planeorder active 1
planeorder metal3 2
planeorder metal4 3
planeorder cap1 4
planeorder metal5 5
"""


def order(text):
    return {line.split()[1]: int(line.split()[2])
            for line in text.splitlines() if line.startswith("planeorder")}


def test_cap_plane_moves_between_metal3_and_metal4():
    planes = order(mim_check.corrected_tech(PLANES))
    assert planes == {"well": 0, "active": 1, "metal3": 2, "cap1": 3, "metal4": 4, "metal5": 5}
    # nothing but the planeorder lines changes
    assert mim_check.corrected_tech(PLANES).splitlines()[:3] == PLANES.splitlines()[:3]


@pytest.mark.parametrize("text", [PLANES.replace("planeorder cap1 4\n", ""),
                                  PLANES.replace("metal4 3", "metal3 3"),
                                  mim_check.corrected_tech(PLANES)],
                         ids=["no_cap_plane", "plane_twice", "already_in_order"])
def test_unexpected_plane_order_fails(text):
    with pytest.raises(SystemExit):
        mim_check.corrected_tech(text)


def test_spice_values_with_and_without_a_prefix():
    assert mim_check.spice_value("52.4f") == pytest.approx(52.4e-15)
    assert mim_check.spice_value("1.2p") == pytest.approx(1.2e-12)
    assert mim_check.spice_value("3e-15") == pytest.approx(3e-15)
    with pytest.raises(SystemExit):
        mim_check.spice_value("fF")
