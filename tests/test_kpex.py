import subprocess
import types
from pathlib import Path

import pytest

from ufpadskew import build, kpex
from ufpadskew.kpex import KpexError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCHEMATIC = CASES / "kpex_schematic.spice"
CELL = "ufp_capbank3"
PORTS = ["B", "B2", "B1", "B0", "iovss"]


def read(case):
    return (CASES / f"{case}.spice").read_text()


def body(text):
    """element lines between the .subckt line and .ends, comments left out"""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt"))
    while lines[start + 1].startswith("+"):
        start += 1
    end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    return [line for line in lines[start + 1:end] if not line.startswith("*")]


class Kpex:
    """stands in for subprocess.run: writes a case as kpex's netlist, or fails as told"""

    def __init__(self, case=None, status=0, raw=None):
        self.case = case
        self.status = status
        self.raw = raw
        self.calls = []

    def __call__(self, argv, **options):
        self.calls.append(argv)
        netlist = Path(argv[argv.index("--out-netlist") + 1])
        if self.case is not None:
            netlist.write_text(read(self.case))
        if self.raw is not None:
            netlist.write_bytes(self.raw)
        return subprocess.CompletedProcess(argv, self.status, "kpex said this\n", "")


@pytest.fixture
def out(tmp_path):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / f"{CELL}.gds").write_bytes(b"")
    return tmp_path


def run(monkeypatch, out, stub):
    monkeypatch.setattr(kpex.subprocess, "run", stub)
    return kpex.extract(CELL, out, schematic=SCHEMATIC)


# port order

def test_reorder_by_name():
    text = kpex.reorder(read("kpex_bank"), CELL, PORTS)
    lines = text.splitlines()
    assert [line for line in lines if line.lower().startswith(".subckt")] == [f".subckt {CELL} B B2 B1 B0 iovss"]
    assert "+ B0 B IOVSS" not in lines
    assert "X$1 \\$2 B2 iovss iovss sg13_hv_nmos w=7.965e-06 l=4.5e-07 as=2.7081e-12" in lines
    assert "Cext_2 \\$2 iovss 10.9095f" in lines
    assert body(text) == [line.replace("IOVSS", "iovss") for line in body(read("kpex_bank"))]
    assert lines[-1] == f".ENDS {CELL}"


def test_extract_writes_the_schematic_order(monkeypatch, out):
    stub = Kpex("kpex_bank")
    netlist = run(monkeypatch, out, stub)
    assert netlist == out / "kpex" / f"{CELL}.spice"
    assert f".subckt {CELL} B B2 B1 B0 iovss" in netlist.read_text().splitlines()
    assert (out / "kpex" / CELL / "kpex_run.log").read_text() == "kpex said this\n"
    assert sorted(path.name for path in (out / "kpex").iterdir()) == [CELL, f"{CELL}.spice"]

    argv = stub.calls[0]
    assert argv[1:5] == ["extract", "--pdk", "ihp-sg13g2", "--2.5D"]
    for flag, value in [("--blackbox", "true"), ("--cell", CELL), ("--threads", "1"),
                        ("--gds", str((out / "gds" / f"{CELL}.gds").resolve())),
                        ("--out-dir", str((out / "kpex" / CELL).resolve()))]:
        assert argv[argv.index(flag) + 1] == value


def test_port_found_only_as_a_net(monkeypatch, out):
    text = run(monkeypatch, out, Kpex("kpex_rail_net")).read_text()
    assert f".subckt {CELL} B B2 B1 B0 iovss" in text.splitlines()
    assert ["B", "iovss", "4.8645f"] in [line.split()[1:] for line in text.splitlines() if line.startswith("Cext")]


# failures, which leave no netlist behind

@pytest.mark.parametrize("stub, message", [
    (Kpex(status=2), "kpex failed on ufp_capbank3 with status 2"),
    (Kpex(), "kpex wrote no netlist of ufp_capbank3"),
    (Kpex(raw=b"\xff\xfe\x00garbled"), "cannot read the kpex netlist"),
    (Kpex("kpex_no_ends"), ".subckt ufp_capbank3 has no .ends"),
    (Kpex("kpex_other_cell"), "no .subckt ufp_capbank3"),
    (Kpex("kpex_missing_port"), r"ports iovss of the schematic are not in the kpex netlist"),
    (Kpex("kpex_extra_port"), r"ports B3 of the kpex netlist are not ports of the schematic"),
    (Kpex("kpex_substrate"), "gives the substrate its own port sub!"),
])
def test_extract_fails(monkeypatch, out, stub, message):
    stale = out / "kpex" / f"{CELL}.spice"
    stale.parent.mkdir()
    stale.write_text("* from an earlier run\n")
    with pytest.raises(KpexError, match=message):
        run(monkeypatch, out, stub)
    assert not stale.exists()
    assert [path.name for path in (out / "kpex").iterdir()] == [CELL]


def test_kpex_missing(out):
    with pytest.raises(KpexError, match="cannot run kpex"):
        kpex.extract(CELL, out, schematic=SCHEMATIC, kpex=out / "absent" / "kpex")
    assert not (out / "kpex" / f"{CELL}.spice").exists()


def test_no_layout(monkeypatch, tmp_path):
    with pytest.raises(KpexError, match="no layout of ufp_capbank3"):
        run(monkeypatch, tmp_path, Kpex("kpex_bank"))


def test_command_line_fails(monkeypatch, out, capsys):
    monkeypatch.setattr(kpex, "KPEX", out / "absent" / "kpex")
    assert kpex.main([CELL, "--out", str(out)]) == 1
    assert "kpex failed: cannot run kpex" in capsys.readouterr().err


# the build

def fake_cell(name, extracted):
    canvas = types.SimpleNamespace(write=lambda path: Path(path).write_bytes(b""))
    module = types.SimpleNamespace(NAME=name, LEF=False, PORTS={}, draw=lambda io: (canvas, None))
    if extracted is not None:
        module.KPEX = extracted
    return module


@pytest.fixture
def cells(monkeypatch):
    found = {"plain": fake_cell("plain", None), "off": fake_cell("off", False), "slice": fake_cell("slice", True)}
    monkeypatch.setattr(build, "CELLS", found)
    monkeypatch.setattr(build.kit, "io_kit", lambda: None)
    return found


def test_build_extracts_only_cells_with_kpex(monkeypatch, tmp_path, cells):
    called = []
    monkeypatch.setattr(build.kpex, "extract", lambda cell, out: called.append((cell, out)))
    build.build(list(cells), tmp_path)
    assert called == [("slice", tmp_path)]
    assert (tmp_path / "gds" / "slice.gds").exists()


def test_build_fails_with_kpex(monkeypatch, tmp_path, cells, capsys):
    def fail(cell, out):
        raise KpexError("kpex failed on slice with status 1")

    monkeypatch.setattr(build.kpex, "extract", fail)
    assert build.main(["plain", "--out", str(tmp_path)]) == 0
    assert build.main(["slice", "--out", str(tmp_path)]) == 1
    assert "build failed: kpex failed on slice" in capsys.readouterr().err


# the installed tool on the drawn bank

def test_kpex_on_the_bank(tmp_path):
    assert kpex.KPEX.exists(), "klayout-pex is not installed in .kpex; run make install"
    build.build([CELL], tmp_path)
    text = kpex.extract(CELL, tmp_path).read_text()
    lines = body(text)
    assert f".subckt {CELL} B B2 B1 B0 iovss" in text.splitlines()
    assert sum("sg13_hv_nmos" in line for line in lines) == 36 + 18 + 9
    assert sum("cap_cmim" in line for line in lines) == 3
    assert any(line.startswith("Cext_") for line in lines)
    assert "sub!" not in text.lower() and "vsubs" not in text.lower()


# kpex numbers inner nets and devices differently from run to run

def test_two_numberings_of_one_circuit_read_alike():
    first = kpex.canonical((CASES / "kpex_numbered_a.spice").read_text())
    second = kpex.canonical((CASES / "kpex_numbered_b.spice").read_text())
    assert [line for line in first.splitlines() if not line.startswith("*")] == \
        [line for line in second.splitlines() if not line.startswith("*")]
    assert "\\$" not in first


def test_two_device_orders_of_one_circuit_read_alike():
    first = kpex.canonical((CASES / "kpex_devices_a.spice").read_text())
    second = kpex.canonical((CASES / "kpex_devices_b.spice").read_text())
    assert [line for line in first.splitlines() if not line.startswith("*")] == \
        [line for line in second.splitlines() if not line.startswith("*")]


def test_another_circuit_reads_otherwise():
    first = kpex.canonical((CASES / "kpex_numbered_a.spice").read_text())
    changed = (CASES / "kpex_numbered_b.spice").read_text().replace("Cext_6 \\$9 iovss 4f", "Cext_6 \\$9 iovss 5f")
    assert kpex.canonical(changed).splitlines()[2:] != first.splitlines()[2:]


@pytest.mark.parametrize("line", ["Cext_7 \\$8 1f", "R1 \\$8 iovss 10"])
def test_an_element_out_of_form_fails(line):
    text = (CASES / "kpex_numbered_a.spice").read_text().replace(".ENDS cell", f"{line}\n.ENDS cell")
    with pytest.raises(kpex.KpexError):
        kpex.canonical(text)


def test_no_subckt_fails():
    with pytest.raises(kpex.KpexError):
        kpex.canonical("* nothing here\nX1 a b c rppd w=1e-06 l=1e-06\n")


def test_parallel_devices_merge_but_the_hbts():
    text = "\n".join([".subckt cell A B iovss",
                      "X$1 A B iovss rppd w=2e-06 l=1e-06 m=1",
                      "X$2 A B iovss rppd w=2e-06 l=1e-06 m=1",
                      "X$3 A B iovss iovss npn13G2 le=9e-07 we=7e-08 Nx=5 m=1",
                      "X$4 A B iovss iovss npn13G2 le=9e-07 we=7e-08 Nx=5 m=1",
                      "X$5 A B iovss rppd w=4e-06 l=1e-06 m=1",
                      ".ends cell"])
    lines = kpex.merge_parallel(text).splitlines()
    assert "X$1 A B iovss rppd w=2e-06 l=1e-06 m=2" in lines
    assert not any(line.startswith("X$2 ") for line in lines)
    # the kit draws each npn13G2's mismatch once an instance, so ten devices on one line would share a sample
    assert "X$3 A B iovss iovss npn13G2 le=9e-07 we=7e-08 Nx=5 m=1" in lines
    assert "X$4 A B iovss iovss npn13G2 le=9e-07 we=7e-08 Nx=5 m=1" in lines
    assert "X$5 A B iovss rppd w=4e-06 l=1e-06 m=1" in lines


def test_built_slice_keeps_every_drawn_hbt():
    path = ROOT / "build" / "kpex" / "ufp_doubler.spice"
    if not path.exists():
        pytest.fail(f"{path} is not built; run make")
    devices = [line for line in path.read_text().splitlines() if " npn13G2 " in line]
    assert all(line.endswith(" m=1") for line in devices)
    # five devices of ten drawn HBTs each in the stack, and the fourteen single ones above it
    assert len(devices) == 5 * 10 + 14
