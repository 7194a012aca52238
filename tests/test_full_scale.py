# -----------------------------------------------------------------------------
# test_full_scale.py   Channel schematic full scale against the hand value
# -----------------------------------------------------------------------------
# I_AN = M_T I_T + M_G I_IN at M_T = 7, M_G = 15, I_T = I_IN = 2 uA is 44 uA,
# and I_CA = 4 I_AN is 176 uA. A 10 % band catches a factor of two and a
# cathodic shift of one bit (88 uA) or none (44 uA).

from pathlib import Path

import pytest

from urbane import spice

ROOT = Path(__file__).resolve().parents[1]

I_T, I_IN, M_T, M_G = 2.0, 2.0, 7, 15
HAND_ANODIC   = M_T * I_T + M_G * I_IN
HAND_CATHODIC = 4 * HAND_ANODIC


@pytest.fixture(scope="module")
def figures(rendered_folder, tmp_path_factory):
    return spice.run(ROOT / "benches" / "dnl.sp", tmp_path_factory.mktemp("full_scale"),
                     includes=[rendered_folder / "channel.spice"], corner="tt", temp=37,
                     params={"vdd": 4.5}, expect=("ian_fs", "ica_fs", "unit_vsd_min"))


def test_hand_values():
    assert HAND_ANODIC == 44.0
    assert HAND_CATHODIC == 176.0


def test_anodic_full_scale_at_tt(figures):
    assert figures["ian_fs"] == pytest.approx(HAND_ANODIC, rel=0.10)


def test_cathodic_full_scale_at_tt(figures):
    assert figures["ica_fs"] == pytest.approx(HAND_CATHODIC, rel=0.10)


def test_cathodic_is_four_times_anodic(figures):
    assert figures["ica_fs"] / figures["ian_fs"] == pytest.approx(4.0, rel=0.10)


def test_units_keep_their_headroom(figures):
    assert figures["unit_vsd_min"] >= 0.8
