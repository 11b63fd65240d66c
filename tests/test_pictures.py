import struct
import zlib
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from ufpadskew.sim import prbs
from ufpadskew.sim.raw import RawError
from ufpadskew.views import pictures
from ufpadskew.views.pictures import LIMIT, SAMPLES, PictureError

ROOT = Path(__file__).resolve().parent.parent
DOUBLER = ROOT / "build" / "gds" / "ufp_doubler.gds"
RATE = 10e9
UNIT = 1 / RATE
LEAD = 200e-12
BITS = 127
EDGE = 20e-12
HIGH, LOW = 3.3, 1.9
WIDTH_MIDDLE, HEIGHT_MIDDLE = pictures.WIDTH // 2, pictures.HEIGHT // 2


def _nrz(rise=37e-12, fall=37e-12, bits=BITS, stop=None, step=1e-12):
    """PRBS7 levels with linear edges, each starting its delay after its bit's boundary"""
    pattern = prbs.bits(bits)
    times, levels = [0.0], [LOW + (HIGH - LOW) * pattern[0]]
    for index in range(1, bits):
        if pattern[index] != pattern[index - 1]:
            start = LEAD + index * UNIT + (rise if pattern[index] else fall)
            times += [start, start + EDGE]
            levels += [levels[-1], LOW + (HIGH - LOW) * pattern[index]]
    stop = LEAD + bits * UNIT if stop is None else stop
    time = np.arange(0.0, stop + step / 2, step)
    return pattern, time, np.interp(time, times + [stop + 1], levels + [levels[-1]])


def _raw(path, time, columns):
    """a binary ngspice raw file of one transient plot"""
    names = ["time", *columns]
    lines = ["Title: synthetic eye", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:",
             *(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)),
             "Binary:"]
    table = np.column_stack([time, *columns.values()]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\n").encode() + table.tobytes())
    return path


def _png(data):
    """the pixels of an unfiltered 8-bit palette PNG as 0xRRGGBB, or the size of any other PNG"""
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    chunks, position = {}, 8
    while position < len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        body = data[position + 8:position + 8 + length]
        assert struct.unpack(">I", data[position + 8 + length:position + 12 + length])[0] == zlib.crc32(kind + body)
        chunks[kind] = chunks.get(kind, b"") + body
        position += 12 + length
    assert b"IEND" in chunks
    width, height, depth, colour = struct.unpack(">IIBB", chunks[b"IHDR"][:10])
    if colour != 3:
        return width, height, None
    assert depth == 8
    rows = np.frombuffer(zlib.decompress(chunks[b"IDAT"]), np.uint8).reshape(height, width + 1)
    assert not rows[:, 0].any()
    palette = np.frombuffer(chunks[b"PLTE"], np.uint8).reshape(-1, 3).astype(np.uint32)
    colours = palette[:, 0] << 16 | palette[:, 1] << 8 | palette[:, 2]
    return width, height, colours[rows[:, 1:]]


# folding

def test_fold_puts_each_bit_at_its_place():
    pattern, time, values = _nrz()
    phase = pictures.crossing_phase(time, values, RATE, LEAD, BITS)
    assert phase == pytest.approx(47e-12, abs=0.2e-12)

    offset = (phase - UNIT / 2) % UNIT
    grid, traces = pictures.fold(time, values, RATE, LEAD, BITS, offset)
    assert grid.size == 2 * SAMPLES + 1
    assert grid[-1] == pytest.approx(2 * UNIT)
    assert traces.shape == (63, grid.size)

    levels = LOW + (HIGH - LOW) * np.array(pattern)
    # the window starts in the middle of bit 2k and its centre is the middle of bit 2k + 1
    assert traces[:, 0] == pytest.approx(levels[0:126:2], abs=1e-9)
    assert traces[:, SAMPLES] == pytest.approx(levels[1:127:2], abs=1e-9)
    assert traces[:, -1] == pytest.approx(levels[2:127:2], abs=1e-9)


def test_fold_is_the_waveform_resampled():
    _, time, values = _nrz()
    grid, traces = pictures.fold(time, values, RATE, LEAD, BITS, 13e-12, samples=10)
    assert grid.size == 21
    assert traces.shape == (63, 21)
    assert traces[5, 7] == pytest.approx(np.interp(LEAD + 13e-12 + 10 * UNIT + 7 * UNIT / 10, time, values))


@pytest.mark.parametrize("rise, fall", [(39e-12, 41e-12), (41e-12, 39e-12)])
def test_crossing_phase_wraps_the_unit_interval(rise, fall):
    # edges at 49 and 51 ps cross at 99 and 101 ps, which is 99 and 1 ps within the interval
    _, time, values = _nrz(rise + 50e-12, fall + 50e-12)
    phase = pictures.crossing_phase(time, values, RATE, LEAD, BITS)
    assert min(phase, UNIT - phase) == pytest.approx(0, abs=0.3e-12)


def test_fold_takes_a_waveform_that_ends_with_the_pattern():
    _, time, values = _nrz(stop=LEAD + BITS * UNIT)
    _, traces = pictures.fold(time, values, RATE, LEAD, BITS)
    assert len(traces) == 63


def test_a_waveform_shorter_than_the_pattern_fails():
    _, time, values = _nrz(stop=LEAD + BITS * UNIT - 1e-12)
    with pytest.raises(PictureError, match="shorter than the pattern"):
        pictures.fold(time, values, RATE, LEAD, BITS)
    with pytest.raises(PictureError, match="shorter than the pattern"):
        pictures.crossing_phase(time, values, RATE, LEAD, BITS)


def test_a_waveform_that_starts_after_the_lead_in_fails():
    _, time, values = _nrz()
    keep = time > LEAD + 1e-12
    with pytest.raises(PictureError, match="after the lead-in"):
        pictures.fold(time[keep], values[keep], RATE, LEAD, BITS)


@pytest.mark.parametrize("change, message", [
    (lambda time, values: (time, values[:-1]), "not two equal rows"),
    (lambda time, values: (time, np.where(time > 5e-9, np.nan, values)), "not a number"),
    (lambda time, values: (time[::-1], values), "runs backwards"),
    (lambda time, values: (time, np.full_like(values, 2.5)), "never crosses"),
])
def test_a_garbled_waveform_fails(change, message):
    _, time, values = _nrz()
    time, values = change(time, values)
    with pytest.raises(PictureError, match=message):
        pictures.crossing_phase(time, values, RATE, LEAD, BITS)


@pytest.mark.parametrize("arguments, message", [
    ({"rate": 0.0}, "rate"), ({"lead": -1e-12}, "lead-in"), ({"bits": 1}, "bit count"),
    ({"offset": UNIT}, "not inside one unit interval"), ({"samples": 1}, "samples"),
])
def test_fold_refuses_bad_settings(arguments, message):
    _, time, values = _nrz()
    settings = {"rate": RATE, "lead": LEAD, "bits": BITS, **arguments}
    with pytest.raises(PictureError, match=message):
        pictures.fold(time, values, **settings)


# eye from a raw file

def test_eye_of_a_missing_vector_fails(tmp_path):
    _, time, values = _nrz()
    path = _raw(tmp_path / "prbs.raw", time, {"v(out)": values})
    out = tmp_path / "eye.png"
    with pytest.raises(RawError, match="no vector 'b'"):
        pictures.eye(path, out, "typ, code 4", node="b")
    assert not out.exists()


def test_eye_of_a_short_run_fails(tmp_path):
    _, time, values = _nrz(stop=LEAD + 100 * UNIT)
    path = _raw(tmp_path / "prbs.raw", time, {"v(out)": values})
    out = tmp_path / "eye.png"
    with pytest.raises(PictureError, match="shorter than the pattern"):
        pictures.eye(path, out, "typ, code 4")
    assert not out.exists()


def test_eye_is_drawn_under_the_limit(tmp_path):
    pytest.importorskip("matplotlib", reason="the docs extra (matplotlib) is not installed")
    _, time, values = _nrz()
    path = _raw(tmp_path / "prbs.raw", time, {"v(out)": values, "v(a)": values[::-1]})
    out = tmp_path / "eye.png"
    size = pictures.eye(path, out, "typ, code 4, synthetic run")
    data = out.read_bytes()
    assert data.startswith(b"\x89PNG") and len(data) == size <= LIMIT
    assert _png(data)[:2] == (800, 500)


def test_command_line_reports_a_missing_vector(tmp_path, capsys):
    _, time, values = _nrz()
    path = _raw(tmp_path / "prbs.raw", time, {"v(out)": values})
    assert pictures.main(["eye", str(path), str(tmp_path / "eye.png"), "--title", "t", "--node", "b"]) == 1
    assert "no vector 'b'" in capsys.readouterr().err


# size limit and palette

def test_written_holds_the_limit(tmp_path):
    assert pictures._written(b"x" * LIMIT, tmp_path / "at.png", "test") == LIMIT
    with pytest.raises(PictureError, match="over the 200000 byte limit"):
        pictures._written(b"x" * (LIMIT + 1), tmp_path / "over.png", "test")
    assert not (tmp_path / "over.png").exists()


def test_palette_png_reads_back():
    pixels = np.array([[0x000000, 0xFF0000, 0x00FF00], [0x0000FF, 0xFFFFFF, 0x123456]], dtype=np.uint32)
    width, height, found = _png(pictures.palette_png(pixels))
    assert (width, height) == (3, 2)
    assert found.tolist() == pixels.tolist()


def test_palette_png_refuses_too_many_colours():
    assert pictures.palette_png(np.arange(256, dtype=np.uint32).reshape(16, 16)) is not None
    assert pictures.palette_png(np.arange(257, dtype=np.uint32).reshape(1, 257)) is None


# layout

def _gds(path, tops=1):
    layout = db.Layout()
    layout.dbu = 0.001
    metal = layout.layer(8, 0)
    for index in range(tops):
        layout.create_cell(f"top{index}").shapes(metal).insert(db.Box(0, 0, 80000, 180000))
    layout.write(str(path))
    return path


def test_layout_of_a_missing_gds_fails(tmp_path):
    out = tmp_path / "cell.png"
    with pytest.raises(PictureError, match="no GDS"):
        pictures.layout(tmp_path / "ufp_none.gds", out)
    assert not out.exists()


def test_layout_without_the_layer_file_fails(tmp_path):
    with pytest.raises(PictureError, match="no layer properties file"):
        pictures.layout(_gds(tmp_path / "cell.gds"), tmp_path / "cell.png", lyp=tmp_path / "none.lyp")


@pytest.mark.parametrize("text, message", [
    ("garbage\n", "cannot load"),
    ("<?xml version=\"1.0\"?><layer-properties><properties><name>TEXT.drawing</name><source>63/0@1</source>"
     "</properties></layer-properties>\n", "no layer HeatTrans.drawing to hide"),
])
def test_layout_with_a_garbled_layer_file_fails(tmp_path, text, message):
    lyp = tmp_path / "layers.lyp"
    lyp.write_text(text)
    out = tmp_path / "cell.png"
    with pytest.raises(PictureError, match=message):
        pictures.layout(_gds(tmp_path / "cell.gds"), out, lyp=lyp)
    assert not out.exists()


def test_layout_of_a_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\n")
    with pytest.raises(PictureError, match="cannot load"):
        pictures.layout(path, tmp_path / "cell.png")


def test_layout_of_two_top_cells_fails(tmp_path):
    with pytest.raises(PictureError, match="2 top cells"):
        pictures.layout(_gds(tmp_path / "two.gds", tops=2), tmp_path / "cell.png")


def test_layout_of_a_small_cell(tmp_path):
    out = tmp_path / "cell.png"
    size = pictures.layout(_gds(tmp_path / "cell.gds"), out)
    width, height, found = _png(out.read_bytes())
    assert (width, height) == (pictures.WIDTH, pictures.HEIGHT)
    assert size == out.stat().st_size <= LIMIT
    # Metal1's stipple over the box shows in the middle of the picture, not the background
    middle = found[HEIGHT_MIDDLE - 20:HEIGHT_MIDDLE + 20, WIDTH_MIDDLE - 20:WIDTH_MIDDLE + 20]
    assert np.mean(middle != found[0, 0]) > 0.03


def test_layout_of_the_slice_is_under_the_limit(tmp_path):
    # make test builds the cells before it runs the tests
    assert DOUBLER.exists(), "build/gds/ufp_doubler.gds is not built; run make"
    out = tmp_path / "ufp_doubler.png"
    assert pictures.main(["layout", "ufp_doubler", str(out), "--build", str(ROOT / "build")]) == 0
    assert out.stat().st_size <= LIMIT
    assert _png(out.read_bytes())[:2] == (pictures.WIDTH, pictures.HEIGHT)
