import argparse
import io
import math
import struct
import sys
import zlib
from pathlib import Path

import klayout.lay as lay
import numpy as np

from .. import kit
from ..sim import ngspice, raw, slicebench

ROOT = Path(__file__).resolve().parents[2]
LIMIT = 200_000
WIDTH = 500
HEIGHT = 1100
# the kit's HBT template labels every emitter on HeatTrans, and TEXT holds its device names
HIDDEN = ("TEXT.drawing", "HeatTrans.drawing")
SAMPLES = 200
EYE_SIZE = (8.0, 5.0)
EYE_DPI = 100


class PictureError(Exception):
    pass


def layer_file():
    return kit.kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def _written(data, out, what):
    if len(data) > LIMIT:
        raise PictureError(f"the {what} takes {len(data)} bytes as a PNG, over the {LIMIT} byte limit; "
                           f"nothing was written to {out}")
    out = Path(out)
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_bytes(data)
    except OSError as error:
        raise PictureError(f"{out}: cannot write the picture ({error.strerror})") from None
    return len(data)


# palette PNG

def _chunk(kind, body):
    return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))


def palette_png(pixels):
    """an 8-bit palette PNG of an array of 0xRRGGBB pixels, one row a line; None past 256 colours"""
    colours, index = np.unique(pixels, return_inverse=True)
    if len(colours) > 256:
        return None
    height, width = pixels.shape
    palette = np.stack([(colours >> 16) & 255, (colours >> 8) & 255, colours & 255], axis=1).astype(np.uint8)
    # filter type 0 ahead of every row
    rows = np.hstack([np.zeros((height, 1), np.uint8), index.reshape(height, width).astype(np.uint8)])
    return b"".join([b"\x89PNG\r\n\x1a\n",
                     _chunk(b"IHDR", struct.pack(">IIBBBBB", width, height, 8, 3, 0, 0, 0)),
                     _chunk(b"PLTE", palette.tobytes()),
                     _chunk(b"IDAT", zlib.compress(rows.tobytes(), 9)),
                     _chunk(b"IEND", b"")])


def _pixels(buffer):
    width, height = buffer.width(), buffer.height()
    data = np.frombuffer(buffer.to_bytes(), dtype="<u4")
    # to_bytes gives the width and the height ahead of the ARGB pixels
    if data.size != 2 + width * height or (int(data[0]), int(data[1])) != (width, height):
        raise PictureError("KLayout's pixel buffer is not its width, height and ARGB pixels")
    return (data[2:] & 0xFFFFFF).reshape(height, width)


# layout

def layout(gds, out, lyp=None, width=WIDTH, height=HEIGHT):
    """a picture of every hierarchy level of a GDS's one top cell in the kit's layer colours; its size in bytes"""
    gds = Path(gds)
    lyp = Path(lyp) if lyp is not None else layer_file()
    if not gds.is_file():
        raise PictureError(f"{gds}: no GDS; build the cell first (python -m ufpadskew.build CELL)")
    if not lyp.is_file():
        raise PictureError(f"{lyp}: no layer properties file")

    view = lay.LayoutView()
    try:
        view.load_layout(str(gds), True)
        view.load_layer_props(str(lyp))
    except RuntimeError as error:
        raise PictureError(f"KLayout cannot load {gds} with {lyp.name}: {str(error).splitlines()[0]}") from None
    tops = view.cellview(0).layout().top_cells()
    if len(tops) != 1:
        raise PictureError(f"{gds}: {len(tops)} top cells, not one")

    hidden = set()
    entry = view.begin_layers()
    while not entry.at_end():
        properties = entry.current()
        if properties.name in HIDDEN:
            changed = properties.dup()
            changed.visible = False
            view.set_layer_properties(entry, changed)
            hidden.add(properties.name)
        entry.next()
    missing = [name for name in HIDDEN if name not in hidden]
    if missing:
        raise PictureError(f"{lyp}: no layer {', '.join(missing)} to hide")

    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    buffer = view.get_pixels_with_options(width, height)
    data = palette_png(_pixels(buffer))
    if data is None:
        data = bytes(buffer.to_png_data())
    return _written(data, out, f"picture of {tops[0].name}")


# eye

def _number(value, what, least, inclusive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or (value < least if inclusive else value <= least):
        raise PictureError(f"{what} {value!r} is not a number {'at least' if inclusive else 'over'} {least:g}")
    return float(value)


def _waveform(time, values, rate, lead, bits):
    rate = _number(rate, "rate", 0.0, inclusive=False)
    lead = _number(lead, "lead-in", 0.0)
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 2:
        raise PictureError(f"bit count {bits!r} is not a whole number of at least 2")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise PictureError(f"the waveform holds {time.shape} times and {values.shape} values, "
                           f"not two equal rows of at least 2")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise PictureError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise PictureError("the waveform's time runs backwards")
    unit = 1 / rate
    end = lead + bits * unit
    if time[0] > lead:
        raise PictureError(f"the waveform starts at {time[0] * 1e12:.1f} ps, after the lead-in of {lead * 1e12:g} ps")
    if time[-1] < end - 1e-6 * unit:
        raise PictureError(f"the waveform ends at {time[-1] * 1e12:.1f} ps, before the end of the {bits} bits "
                           f"at {end * 1e12:.1f} ps; it is shorter than the pattern")
    return time, values, unit, lead, end


def crossing_phase(time, values, rate, lead, bits):
    """where the waveform crosses its middle level within a unit interval after the lead-in, in s, as
    the circular mean of every crossing"""
    time, values, unit, lead, end = _waveform(time, values, rate, lead, bits)
    inside = (time >= lead) & (time <= end)
    middle = (values[inside].max() + values[inside].min()) / 2
    above = values > middle
    changes = np.nonzero((above[1:] != above[:-1]) & inside[1:] & inside[:-1])[0]
    if changes.size == 0:
        raise PictureError("the waveform never crosses its middle level after the lead-in, so it has no eye")
    first, second = values[changes], values[changes + 1]
    crossings = time[changes] + (middle - first) / (second - first) * (time[changes + 1] - time[changes])
    angles = 2 * np.pi * (crossings - lead) / unit
    mean = math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles)))
    return (mean / (2 * np.pi) % 1.0) * unit


def fold(time, values, rate, lead, bits, offset=0.0, samples=SAMPLES):
    """the waveform from offset after the lead-in to the end of the pattern, cut into windows of two
    unit intervals, each sampled on the same grid: the grid in s from a window's start, and one row a
    window"""
    time, values, unit, lead, end = _waveform(time, values, rate, lead, bits)
    offset = _number(offset, "offset", 0.0)
    if offset >= unit:
        raise PictureError(f"offset {offset * 1e12:g} ps is not inside one unit interval of {unit * 1e12:g} ps")
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise PictureError(f"samples {samples!r} a unit interval is not a whole number of at least 2")
    start = lead + offset
    count = int(math.floor((end - start) / (2 * unit) + 1e-9))
    grid = np.arange(2 * samples + 1) * (unit / samples)
    starts = start + 2 * unit * np.arange(count)
    return grid, np.interp(starts[:, None] + grid[None, :], time, values)


def _pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PictureError("matplotlib is not installed; install the docs extra "
                           "(.venv/bin/python -m pip install -e '.[docs]')") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    from matplotlib.collections import LineCollection
    return pyplot, LineCollection


def eye(path, out, title, node="out", rate=slicebench.RATE, lead=slicebench.LEAD, bits=slicebench.BITS):
    """the eye at one node of a prbs bench's raw file, every window of two unit intervals drawn, with
    the crossings placed at a half and one and a half unit intervals; its size in bytes"""
    waves = raw.read(path)
    time, values = waves.vector("time"), waves.vector(node)
    unit = 1 / _number(rate, "rate", 0.0, inclusive=False)
    offset = (crossing_phase(time, values, rate, lead, bits) - unit / 2) % unit
    grid, traces = fold(time, values, rate, lead, bits, offset)
    pyplot, LineCollection = _pyplot()

    figure, axes = pyplot.subplots(figsize=EYE_SIZE, dpi=EYE_DPI)
    picoseconds = np.broadcast_to(grid * 1e12, traces.shape)
    axes.add_collection(LineCollection(np.stack([picoseconds, traces], axis=-1), linewidths=0.8,
                                       colors="tab:blue", alpha=0.3))
    low, high = traces.min(), traces.max()
    margin = 0.08 * (high - low) or 0.1
    axes.set_xlim(0, grid[-1] * 1e12)
    axes.set_ylim(low - margin, high + margin)
    axes.set_xlabel("time in the window (ps)")
    axes.set_ylabel(f"V({node}) (V)")
    axes.set_title(title)
    axes.text(0.99, 0.02, f"{len(traces)} windows of two unit intervals, {rate / 1e9:g} Gb/s, "
              f"{lead * 1e12:g} ps lead-in", transform=axes.transAxes, ha="right", va="bottom", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    data = io.BytesIO()
    figure.savefig(data, format="png")
    pyplot.close(figure)
    return _written(data.getvalue(), out, f"eye of {node}")


def bench_figures(path):
    """the 'name = number' lines of a bench's output"""
    try:
        return ngspice.printed(Path(path).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise PictureError(f"{path}: cannot read the bench's output ({error})") from None
    except ngspice.SpiceError as error:
        raise PictureError(f"{path}: {error}") from None


def skew(path, out, title, codes=range(8)):
    """skew against code from the codes bench's output, beside the change of R_h C_h that the pole model
    predicts from code 0; its size in bytes"""
    figures = bench_figures(path)
    names = [f"skew_code{code}_ps" for code in codes] + [f"rh_ch_code{code}_ps" for code in codes]
    missing = [name for name in names + ["kink_free_code", "predicted_code"] if name not in figures]
    if missing:
        raise PictureError(f"{path}: the bench printed no {', '.join(missing)}")
    codes = list(codes)
    skews = [figures[f"skew_code{code}_ps"] for code in codes]
    model = [figures[f"rh_ch_code{code}_ps"] - figures[f"rh_ch_code{codes[0]}_ps"] + skews[0] for code in codes]
    pyplot, _ = _pyplot()

    figure, axes = pyplot.subplots(figsize=EYE_SIZE, dpi=EYE_DPI)
    axes.plot(codes, skews, "o-", color="tab:blue", label="skew M to B, mean of the rising and the falling edges (codes bench)")
    axes.plot(codes, model, "s--", color="tab:orange", label="code 0's skew plus the change of R_h C_h (pole model)")
    found = int(figures["kink_free_code"])
    axes.axvline(found, color="tab:green", alpha=0.5, label=f"kink-free code {found}")
    axes.set_xlabel("bank code")
    axes.set_ylabel("time (ps)")
    axes.set_title(title)
    axes.text(0.99, 0.02, f"the model asks for code {int(figures['predicted_code'])} before clamping",
              transform=axes.transAxes, ha="right", va="bottom", fontsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    data = io.BytesIO()
    figure.savefig(data, format="png")
    pyplot.close(figure)
    return _written(data.getvalue(), out, "skew plot")


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ufpadskew.views.pictures")
    commands = parser.add_subparsers(dest="command", required=True)
    drawn = commands.add_parser("layout", help="picture of build/gds/CELL.gds in the kit's layer colours")
    drawn.add_argument("cell")
    drawn.add_argument("out", type=Path)
    drawn.add_argument("--build", default=ROOT / "build", type=Path)
    folded = commands.add_parser("eye", help="PRBS7 eye at one node of a prbs bench's raw file")
    folded.add_argument("raw", type=Path)
    folded.add_argument("out", type=Path)
    folded.add_argument("--title", required=True, help="names the corner, code and run")
    folded.add_argument("--node", default="out")
    folded.add_argument("--rate", default=slicebench.RATE, type=float)
    folded.add_argument("--lead", default=slicebench.LEAD, type=float)
    folded.add_argument("--bits", default=slicebench.BITS, type=int)
    swept = commands.add_parser("skew", help="skew against code from the codes bench's output")
    swept.add_argument("log", type=Path)
    swept.add_argument("out", type=Path)
    swept.add_argument("--title", required=True, help="names the corner and run")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "layout":
            size = layout(arguments.build / "gds" / f"{arguments.cell}.gds", arguments.out)
        elif arguments.command == "skew":
            size = skew(arguments.log, arguments.out, arguments.title)
        else:
            size = eye(arguments.raw, arguments.out, arguments.title, arguments.node, arguments.rate,
                       arguments.lead, arguments.bits)
    except (PictureError, raw.RawError, kit.KitError) as error:
        print(f"pictures: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.out}: {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
