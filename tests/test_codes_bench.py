import pytest

from ufpadskew.sim import codes, netlist, pole, slicebench
from ufpadskew.views import pictures

PS = 1e-12
SLICE = """.subckt ufp_doubler B VCC2 iovss
X1 b VCC2 iovss rppd l=4.355u w=10u
X2 b x iovss rppd l=2u w=1u
.ends
"""


def limits(tmp_path, rows):
    corners = "\n".join(f'[[corner]]\nname = "{name}"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n' for name in ("typ", "slow"))
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\n' + corners + rows)
    return path


def row(name, corners=None):
    named = f"corners = {corners!r}\n".replace("'", '"') if corners is not None else ""
    return f'[[spec]]\nname = "{name}"\nfigure = "codes.x"\nmax = 1\n{named}'


def test_row_corners_gathers_the_rows_corners(tmp_path):
    path = limits(tmp_path, row("a", ["typ"]) + row("b", ["typ", "slow"]))
    assert slicebench.row_corners(("a", "b"), path) == ["typ", "slow"]


def test_row_corners_every_corner_where_a_row_names_none(tmp_path):
    path = limits(tmp_path, row("a", ["typ"]) + row("b"))
    assert slicebench.row_corners(("a", "b"), path) == ["typ", "slow"]


@pytest.mark.parametrize("rows, message", [
    (row("a", ["typ"]), "0 spec rows b, not one"),
    (row("a", ["typ"]) + row("b", ["typ"]) + row("b", ["typ"]), "2 spec rows b, not one"),
    (row("a", ["typ"]) + row("b", "typ"), "not a list"),
    (row("a", ["typ"]) + row("b", []), "not a list"),
])
def test_row_corners_refuses_missing_or_garbled_rows(tmp_path, rows, message):
    with pytest.raises(slicebench.BenchError, match=message):
        slicebench.row_corners(("a", "b"), limits(tmp_path, rows))


def test_hand_r_h_is_the_sheet_over_the_squares_and_two_heads():
    subckt = netlist.parse(SLICE)["ufp_doubler"]
    assert codes.hand_r_h(subckt, "b") == pytest.approx(260 * 0.4355 + 2 * 3.5)


@pytest.mark.parametrize("text", [SLICE.replace("X1 b VCC2", "X1 b y"),
                                  SLICE.replace(".ends", "X3 VCC2 b iovss rppd l=4u w=10u\n.ends")])
def test_hand_r_h_needs_exactly_one_resistor(text):
    with pytest.raises(codes.CodesError, match="not one"):
        codes.hand_r_h(netlist.parse(text)["ufp_doubler"], "b")


def model():
    c_h = {code: (300 + 40 * code) * 1e-15 for code in range(8)}
    return pole.Model(120.0, c_h, 0.8, 0.06, 3.6 * PS, 0.9 * PS, 600e-15)


def test_hand_ratio_at_the_shipped_code():
    ratio, hand = codes.hand_ratio(model(), 120.0, 460.0, code=4)
    assert hand == pytest.approx(120 * 460e-15)
    assert ratio == pytest.approx(1.0)
    # a factor of 2 in either figure moves the ratio outside the row's 0.75 to 1.5
    assert codes.hand_ratio(model(), 240.0, 460.0, code=4)[0] == pytest.approx(0.5)
    assert codes.hand_ratio(model(), 120.0, 230.0, code=4)[0] == pytest.approx(2.0)


@pytest.mark.parametrize("r_hand, bank", [(120.0, float("nan")), (0.0, 460.0), (120.0, -1.0)])
def test_hand_ratio_refuses_a_garbled_figure(r_hand, bank):
    with pytest.raises(codes.CodesError):
        codes.hand_ratio(model(), r_hand, bank)


def code(rising, falling):
    edges = tuple(codes.Edge(0.0, sense, skew * PS, 0.0, 20 * PS) for sense, skew in ((True, rising), (False, falling)))
    return codes.Code(4, edges, 0.0, 1.45, "x1.x0")


@pytest.mark.parametrize("first, second, expected", [
    ((1.0, 3.0), (1.2, 3.1), 0.2),
    ((1.2, 3.1), (1.0, 3.0), 0.2),
    ((1.0, 3.0), (1.05, 3.4), 0.4),
    ((1.0, 3.4), (1.05, 3.0), 0.4),
])
def test_extraction_difference_takes_the_greater_sense(first, second, expected):
    assert codes.extraction_difference(code(*first), code(*second)) == pytest.approx(expected * PS)


def test_extraction_difference_sees_swapped_edges():
    # the same mean skew with the rising and falling skews exchanged lies far past the row's 0.5 ps
    assert codes.extraction_difference(code(-0.1, 3.3), code(3.3, -0.1)) == pytest.approx(3.4 * PS)


def test_a_code_without_falling_edges_is_refused():
    single = codes.Code(4, (codes.Edge(0.0, True, PS, 0.0, 20 * PS),), 0.0, 1.45, "x1.x0")
    with pytest.raises(codes.CodesError, match="no falling edge"):
        single.skew


def sweep(skew_step, kink=0.0, vce=(1.45, 1.47)):
    found = {}
    for number in range(8):
        edges = tuple(codes.Edge(0.0, sense, number * skew_step * PS, kink, (26 - 0.4 * number) * PS)
                      for sense in (True, False))
        found[number] = codes.Code(number, edges, 0.0, vce[0] if number != 3 else vce[1], f"x1.x{number}")
    return found


def figures(lines):
    return {words[0]: float(words[2]) for words in (line.split() for line in lines)
            if len(words) == 3 and words[1] == "="}


def test_verdict_lines_pick_the_shortest_edge_and_the_greatest_vce():
    printed = figures(codes.verdict_lines(sweep(3.0), model(), 0.0005))
    assert printed["kink_free_code"] == 7
    assert printed["predicted_code"] == pole.predicted_code(model().taus(), model().target())
    assert printed["skew_monotonic"] == 1
    assert printed["vce_max_v"] == pytest.approx(1.4705)
    assert printed["vce_max_raw_v"] == pytest.approx(1.47)
    # the greatest V_CE the other way round
    printed = figures(codes.verdict_lines(sweep(3.0, vce=(1.47, 1.45)), model(), 0.0005))
    assert printed["vce_max_raw_v"] == pytest.approx(1.47)


def test_verdict_lines_refuse_skew_steps_under_half_the_predicted_step():
    step = model().step() / PS
    assert figures(codes.verdict_lines(sweep(step / 2 * 1.001), model(), 0.0))["skew_monotonic"] == 1
    assert figures(codes.verdict_lines(sweep(step / 2 * 0.999), model(), 0.0))["skew_monotonic"] == 0


def bench_output(tmp_path, drop=None, garble=None):
    lines = []
    for number in range(8):
        lines += [f"skew_code{number}_ps = {0.3 * number:.4f}", f"rh_ch_code{number}_ps = {38 + 4.6 * number:.4f}"]
    lines += ["kink_free_code = 7", "predicted_code = -3"]
    if drop:
        lines = [line for line in lines if not line.startswith(drop + " ")]
    if garble:
        value = "nan" if garble.startswith("skew") else "nan?"
        lines = [f"{garble} = {value}" if line.startswith(garble + " ") else line for line in lines]
    path = tmp_path / "codes.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_skew_plot_is_written(tmp_path):
    size = pictures.skew(bench_output(tmp_path), tmp_path / "skew.png", "test")
    assert 0 < size <= pictures.LIMIT
    assert (tmp_path / "skew.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("drop, garble", [("skew_code3_ps", None), ("predicted_code", None), (None, "rh_ch_code0_ps"),
                                          (None, "skew_code5_ps")])
def test_skew_plot_of_a_missing_or_garbled_figure_fails(tmp_path, drop, garble):
    with pytest.raises(pictures.PictureError):
        pictures.skew(bench_output(tmp_path, drop, garble), tmp_path / "skew.png", "test")
    assert not (tmp_path / "skew.png").exists()


def test_skew_plot_of_a_missing_file_fails(tmp_path):
    with pytest.raises(pictures.PictureError, match="cannot read"):
        pictures.skew(tmp_path / "none.txt", tmp_path / "skew.png", "test")


def timed(edge_ps):
    return codes.Code(4, (codes.Edge(0.0, True, PS, 0.0, edge_ps * PS), codes.Edge(0.0, False, PS, 0.0, edge_ps * PS)),
                      0.0, 1.45, "x1.x0")


@pytest.mark.parametrize("first, second, expected", [(20.0, 23.0, 15.0), (23.0, 20.0, 100 * 3 / 23), (20.0, 40.0, 100.0)])
def test_edge_difference_in_both_orders(first, second, expected):
    assert codes.edge_difference_pct(timed(first), timed(second)) == pytest.approx(expected)


def test_edge_difference_refuses_a_garbled_time():
    with pytest.raises(codes.CodesError):
        codes.edge_difference_pct(timed(float("nan")), timed(20.0))


def test_a_changed_prediction_leaves_the_choice_unchanged():
    other = pole.Model(120.0, model().c_h, 0.06, 0.8, 0.9 * PS, 3.6 * PS, 600e-15)
    first = figures(codes.verdict_lines(sweep(3.0), model(), 0.0))
    second = figures(codes.verdict_lines(sweep(3.0), other, 0.0))
    assert first["predicted_code"] != second["predicted_code"]
    assert first["kink_free_code"] == second["kink_free_code"] == 7


BANKED = """.subckt ufp_doubler b iovss
X1 b x1 cap_cmim l=4.6u w=9.615u
X2 b x2 cap_cmim l=4.6u w=19.285u
X3 b iovss iovss rppd l=4u w=10u
.ends ufp_doubler
"""


def test_study_leaves_out_the_bank_or_adds_a_capacitor():
    from ufpadskew.sim import codestudy
    unbanked = netlist.parse(codestudy.variant(BANKED, "b", bank=False))["ufp_doubler"]
    assert [item.name for item in unbanked.instances] == ["X3"]
    added = netlist.parse(codestudy.variant(BANKED, "b", 300))["ufp_doubler"]
    assert added.instance("cstudy").nets == ("b", "0") and added.instance("cstudy").params["value"] == "300f"


@pytest.mark.parametrize("text, bank, message", [
    (BANKED.replace("cap_cmim", "rppd"), False, "no cap_cmim"),
    (BANKED + BANKED, True, "2 .ends"),
])
def test_study_refuses_a_netlist_it_cannot_change(text, bank, message):
    from ufpadskew.sim import codestudy
    with pytest.raises(codestudy.StudyError, match=message):
        codestudy.variant(text, "b", 150, bank=bank)
