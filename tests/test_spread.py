import re
import tomllib
from pathlib import Path

import pytest

from ufpadskew.sim import ngspice, spread
from ufpadskew.sim.spread import SpreadError

ROOT = Path(__file__).resolve().parent.parent
TEXT = """.subckt amp INP OUT iovss
XM1 OUT INP iovss iovss sg13_hv_nmos w=10u l=1u ng=1
XR1 OUT iovss iovss rppd w=1u l=4u
.ends amp
.subckt top A OUT iovss
XQ1 OUT A E iovss npn13G2 Nx=5 m=10
XQ2 OUT A E iovss npn13G2 Nx=1
XRE1 E iovss iovss rsil w=2u l=3.31u m=50
XA1 A OUT iovss amp
XA2 A OUT iovss amp
XD1 iovss OUT dantenna w=27.78u l=1.26u m=2
.ends top
"""


def _lines(text):
    return {line.split()[0]: line for line in text.splitlines() if line.split() and line.split()[0][0] == "X"}


def test_every_kit_device_is_quieted_but_the_kept():
    found = spread.quieted(TEXT, ["top/xq2"])
    lines = _lines(found)
    assert lines["XQ2"].endswith("Nx=1")
    for name in ("XQ1", "XRE1", "XM1", "XR1"):
        assert lines[name].endswith("mm_ok=0"), name
    # the kit's ESD diodes take no mm_ok, and subckt instances none
    assert not lines["XD1"].endswith("mm_ok=0")
    assert lines["XA1"].endswith(" amp") and lines["XA2"].endswith(" amp")


def test_no_keys_leaves_every_device_drawn():
    assert spread.quieted(TEXT, None) == TEXT


def test_a_kept_subckt_instance_draws_inside_its_own_copy():
    found = spread.quieted(TEXT, ["top/xa2"])
    lines = found.splitlines()
    assert "XA2 A OUT iovss amp_kept" in lines
    assert "XA1 A OUT iovss amp" in lines
    copy = found[found.index(".subckt amp_kept"):found.index(".ends amp_kept")]
    assert "mm_ok=0" not in copy
    original = found[found.index(".subckt amp "):found.index(".ends amp\n")]
    assert original.count("mm_ok=0") == 2


def test_a_key_with_a_star_keeps_every_name_it_starts():
    lines = _lines(spread.quieted(TEXT, ["top/xq*"]))
    assert not lines["XQ1"].endswith("mm_ok=0") and not lines["XQ2"].endswith("mm_ok=0")
    assert lines["XRE1"].endswith("mm_ok=0")


def test_ammeters_go_into_both_tails():
    text = (ROOT / "schematics" / "ufp_doubler.spice").read_text()
    lines = spread.metered(text).splitlines()
    assert "VMT1 ET1 ET1_meter 0" in lines
    assert any(line.startswith("XRE1 ET1_meter iovss ") for line in lines)
    assert "VMT3 ET3 ET3_meter 0" in lines


def test_a_slice_without_a_tail_fails():
    text = (ROOT / "schematics" / "ufp_doubler.spice").read_text()
    with pytest.raises(SpreadError, match="no XRE3"):
        spread.metered(re.sub(r"(?m)^XRE3 .*$", "", text))


def test_drawn_writes_each_device_apart():
    found = spread.drawn(TEXT)
    assert [line for line in found.splitlines() if line.startswith("XQ1")] == [
        f"XQ1_{index} OUT A E iovss npn13G2 Nx=5" for index in range(10)]
    assert "XQ2 OUT A E iovss npn13G2 Nx=1" in found.splitlines()


def test_drawn_without_a_multiple_device_fails():
    with pytest.raises(SpreadError, match="several devices"):
        spread.drawn(TEXT.replace(" m=10", ""))


def test_rppd_tails_change_the_four_degenerations():
    found = spread.rppd_tails((ROOT / "schematics" / "ufp_doubler.spice").read_text(), 1.0)
    for name in ("XRE1", "XRR1", "XRE3", "XRR3"):
        line = next(line for line in found.splitlines() if line.startswith(f"{name} "))
        assert " rppd w=2u l=1.0u" in line, line
    assert " m=50" in next(line for line in found.splitlines() if line.startswith("XRE1 "))


def test_mismatch_header_draws_a_sample():
    corner = next(corner for corner in ngspice.corners() if corner.process == "tt")
    lines = ngspice.header(corner, seed=2100)
    libraries = [line.split()[-1] for line in lines if line.startswith(".lib")]
    assert libraries == ["mos_tt_mismatch", "mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch",
                         "hbt_typ_mismatch", "dio_tt"]
    assert ".option seed=2100" in lines
    assert ".option seed=1" in ngspice.header(corner)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_of_unequal_samples_in_either_order(order):
    samples = [{"tail_ma": 50.0, "i_c3_ma": 4.0, "ibias_ma": 1.0, "iaux_ma": 0.7},
               {"tail_ma": 54.0, "i_c3_ma": 4.0, "ibias_ma": 1.1, "iaux_ma": 0.7}][::order]
    found = spread.spread(samples)
    assert found["tail_ma"][0] == pytest.approx(52.0)
    assert found["tail_ma"][1] == pytest.approx(100 * 2.8284271 / 52.0)
    assert found["i_c3_ma"][1] == 0.0


def test_one_sample_gives_no_spread():
    with pytest.raises(SpreadError, match="1 samples"):
        spread.spread([{"tail_ma": 50.0, "i_c3_ma": 4.0, "ibias_ma": 1.0, "iaux_ma": 0.7}])


def test_a_missing_current_fails():
    with pytest.raises(KeyError):
        spread.spread([{"tail_ma": 50.0}, {"tail_ma": 51.0}])


def test_a_current_that_is_not_positive_fails():
    samples = [{"tail_ma": 0.0, "i_c3_ma": 4.0, "ibias_ma": 1.0, "iaux_ma": 0.7}] * 2
    with pytest.raises(SpreadError, match="mean of tail_ma"):
        spread.spread(samples)


def test_committed_study_holds_every_group():
    found = tomllib.loads(spread.STUDY.read_text())
    assert [entry["name"] for entry in found["group"]] == list(spread.GROUPS)
    assert [entry["name"] for entry in found["variant"]] == list(spread.VARIANTS)
    assert found["samples"] == spread.SAMPLES
