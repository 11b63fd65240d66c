from pathlib import Path

import numpy as np
import pytest

from ufpadskew.sim import levels, netlist, ngspice, raw, slicebench, vce
from ufpadskew.sim.vce import Hbt, Peak, VceError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIMIT = levels.limits().vce_max


def hbt(name, collector="c", base="b", emitter="e"):
    return Hbt(name, collector, base, emitter, f"{name}.t")


def waves(**vectors):
    names = list(vectors)
    return raw.Waves(Path("synthetic.raw"), "synthetic", "Transient Analysis", names,
                     np.column_stack([np.asarray(vectors[name], dtype=float) for name in names]))


# the greatest V_CE

def test_greatest_in_both_orders():
    low = Peak(hbt("x1.xq1"), 1.48, 1e-9)
    high = Peak(hbt("x1.xq2"), 1.53, 2e-9)
    assert vce.greatest([low, high]).device.name == "x1.xq2"
    assert vce.greatest([high, low]).device.name == "x1.xq2"


def test_equal_peaks_go_to_the_first_name():
    first = Peak(hbt("x1.xq1"), 1.5, 1e-9)
    second = Peak(hbt("x1.xq2"), 1.5, 2e-9)
    assert vce.greatest([second, first]).device.name == "x1.xq1"
    assert vce.greatest([first, second]).device.name == "x1.xq1"


def test_peaks_take_each_device_at_its_instant():
    time = np.linspace(0, 1e-9, 11)
    found = vce.peaks(waves(time=time, c1=np.where(time == 3e-10, 1.7, 1.0), c2=np.full(11, 1.2), e=np.zeros(11)),
                      [hbt("x1.xa", "c1", "b", "e"), hbt("x1.xb", "c2", "b", "e")])
    assert [(peak.device.name, peak.vce) for peak in found] == [("x1.xa", 1.7), ("x1.xb", 1.2)]
    assert found[0].time == pytest.approx(3e-10)
    assert vce.greatest(found).device.name == "x1.xa"
    assert vce.greatest(found[::-1]).device.name == "x1.xa"


def test_no_peak_is_an_error():
    with pytest.raises(VceError):
        vce.greatest([])


# the row limit on the printed figure

def _run(peak_vce):
    device = hbt("x1.xq2")
    figures = {"share_lower_pct": 50.0, "share_upper_pct": 50.0, "swing_v": 1.3, "vce_on_min_v": 0.6,
               "vce_on_min_device": "x1.xq1", "thermal_rise_k": 16.0, "thermal_rise_device": "x1.xq1n"}
    return slicebench.Run("ufp_doubler", 4, 1e-12, [Peak(device, peak_vce, 9e-10)], figures, 65.0, 0.13)


def _printed(peak_vce, added=0.0):
    supply = slicebench.Supply(56.4, 10.8, 1.8, 1.5)
    return ngspice.printed("\n".join(line for line in slicebench.prbs_lines(_run(peak_vce), added, LIMIT, supply)
                                     if not line.startswith(("code", " "))))


def test_value_just_over_the_limit_fails_the_row():
    assert _printed(LIMIT + 2e-6)["vce_max_v"] > LIMIT
    assert _printed(LIMIT - 2e-6)["vce_max_v"] <= LIMIT


def test_step_difference_is_added_before_the_row():
    found = _printed(LIMIT - 0.003, added=0.004)
    assert found["vce_max_raw_v"] == pytest.approx(LIMIT - 0.003)
    assert found["vce_step_added_v"] == pytest.approx(0.004)
    assert found["vce_max_v"] > LIMIT


# devices of the netlist

def test_every_hbt_of_the_slice_is_found():
    cells = netlist.read(*slicebench.SCHEMATICS)
    devices = vce.hbts(cells, "ufp_doubler", "x1", slicebench.PORTS["ufp_doubler"])
    names = [device.name for device in devices]
    assert len(names) == 19
    assert "x1.xq2" in names and "x1.xqr3" in names
    upper = vce.device(devices, "out", "x1.m")
    assert (upper.name, upper.base, upper.thermal) == ("x1.xq2", "x1.b", "x1.xq2.t")
    follower = vce.device(devices, "iovdd", "x1.a1")
    assert follower.base == "a_n"


def test_nested_hbt_takes_its_parents_nets():
    cells = netlist.parse(".subckt inner c b e\nXQ c b e 0 npn13G2 Nx=1\n.ends\n"
                          ".subckt outer p q\nXI p q mid inner\n.ends\n")
    (found,) = vce.hbts(cells, "outer", "x1", ("top_p", "0"))
    assert (found.name, found.collector, found.base, found.emitter) == ("x1.xi.xq", "top_p", "0", "x1.mid")


@pytest.mark.parametrize("text, top, ports, message", [
    (".subckt other a\nR1 a 0 1\n.ends\n", "ufp_doubler", ("a",), "no subckt ufp_doubler"),
    (".subckt ufp_doubler a\nR1 a 0 1\n.ends\n", "ufp_doubler", ("a",), "holds no npn13G2"),
    (".subckt ufp_doubler a b\nXQ a b 0 0 npn13G2\n.ends\n", "ufp_doubler", ("a",), "the bench joins 1"),
])
def test_netlist_without_the_devices_fails(text, top, ports, message):
    with pytest.raises(VceError, match=message):
        vce.hbts(netlist.parse(text), top, "x1", ports)


def test_garbled_netlist_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.read(CASES / "netlist_no_ends.spice")
    with pytest.raises(netlist.NetlistError):
        netlist.read(CASES / "absent.spice")


# settled figures

def _two_state_run():
    time = np.linspace(0, 4e-9, 401)
    high = (time % 2e-9) < 1e-9
    out = np.where(high, 3.3, 2.0)
    m = np.where(high, 2.05, 1.40)
    e1 = np.full_like(time, 0.8)
    base_q1 = np.where(high, 1.25, 1.65)
    devices = [hbt("x1.xq1", "m", "a2", "e1"), hbt("x1.xq2", "out", "b", "m")]
    run = waves(time=time, out=out, m=m, e1=e1, a2=base_q1, b=np.where(high, 2.75, 2.27),
                **{"x1.xq1.t": np.full_like(time, 4.0), "x1.xq2.t": np.where(high, 3.0, 7.5)})
    settled = [(t, 1) for t in (0.5e-9, 2.5e-9)] + [(t, 0) for t in (1.5e-9, 3.5e-9)]
    return run, devices, settled


def test_shares_swing_floor_and_rise():
    run, devices, settled = _two_state_run()
    found = vce.figures(run, devices, settled, "out", devices[0], devices[1], 25.0)
    assert found["swing_v"] == pytest.approx(1.3)
    assert found["share_lower_pct"] == pytest.approx((1.25 - 0.60) / 1.3 * 100)
    assert found["share_upper_pct"] == pytest.approx((1.25 - 0.60) / 1.3 * 100)
    assert found["vce_on_min_v"] == pytest.approx(0.60)
    assert found["thermal_rise_k"] == pytest.approx(7.5)
    assert found["thermal_rise_device"] == "x1.xq2"
    assert vce.figures(run, devices[::-1], settled, "out", devices[0], devices[1], 25.0) == found


def test_settled_in_one_state_only_fails():
    run, devices, settled = _two_state_run()
    with pytest.raises(VceError, match="both states"):
        vce.figures(run, devices, [item for item in settled if item[1] == 1], "out", devices[0], devices[1], 25.0)
    with pytest.raises(VceError, match="no settled"):
        vce.figures(run, devices, [], "out", devices[0], devices[1], 25.0)


def test_inverted_output_fails():
    run, devices, settled = _two_state_run()
    flipped = [(instant, 1 - bit) for instant, bit in settled]
    with pytest.raises(VceError, match="does not follow"):
        vce.figures(run, devices, flipped, "out", devices[0], devices[1], 25.0)


def test_missing_vector_fails():
    run, devices, settled = _two_state_run()
    with pytest.raises(raw.RawError):
        vce.figures(run, devices + [hbt("x1.xq9", "nowhere", "b", "m")], settled, "out", devices[0], devices[1], 25.0)


def test_missing_run_fails():
    with pytest.raises(raw.RawError):
        raw.read(CASES / "absent.raw")
