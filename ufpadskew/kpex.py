import argparse
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KPEX = ROOT / ".kpex" / "bin" / "kpex"
SCHEMATICS = ROOT / "schematics"
# names that klayout-pex gives a substrate net of its own (its internal one, and the kit's LVS global)
SUBSTRATE = {"vsubs", "sub!"}
TOKEN = re.compile(r"\S+")
# models whose mismatch the kit draws once an instance, whatever its size
APART = ("npn13g2",)


class KpexError(Exception):
    pass


def command(kpex, cell, gds, run, raw):
    return [str(kpex), "extract", "--pdk", "ihp-sg13g2", "--2.5D", "--blackbox", "true",
            "--gds", str(gds), "--cell", cell, "--out-dir", str(run), "--threads", "1",
            "--out-netlist", str(raw)]


def statements(lines):
    """(first line index, last line index, words) of each SPICE statement, continuations joined"""
    found = []
    for index, line in enumerate(lines):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and found:
            first, _, words = found[-1]
            found[-1] = (first, index, words + text[1:].split())
        else:
            found.append((index, index, text.split()))
    return found


def subckt(lines, cell, source):
    """(header statement, index of .ends, ports) of the subcircuit cell"""
    found = statements(lines)
    for position, (first, last, words) in enumerate(found):
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            for later, _, end in found[position + 1:]:
                if end[0].lower() == ".ends":
                    return (first, last), later, ports
            raise KpexError(f"{source}: .subckt {cell} has no .ends")
    raise KpexError(f"{source}: no .subckt {cell}")


def schematic_ports(path, cell):
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise KpexError(f"{path}: cannot read the schematic ({error})") from None
    _, _, ports = subckt(lines, cell, path)
    if not ports:
        raise KpexError(f"{path}: .subckt {cell} has no ports")
    folded = [port.lower() for port in ports]
    twice = sorted({port for port in ports if folded.count(port.lower()) > 1})
    if twice:
        raise KpexError(f"{path}: ports {', '.join(twice)} appear more than once, ignoring case")
    return ports


def inner_nets(lines, first, ends):
    """every word of the body that can name a net: not an element's name and not a parameter"""
    nets = set()
    for line in lines[first:ends]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        if words[0].startswith("+"):
            words = [words[0][1:]] + words[1:]
        else:
            words = words[1:]
        nets.update(word.lower() for word in words if word and "=" not in word)
    return nets


def rename(line, names):
    """the body line with each net named in names written in its new case"""
    if line.lstrip().startswith("*"):
        return line
    continued = line.lstrip().startswith("+")
    position = 0

    def swap(match):
        nonlocal position
        position += 1
        word = match.group(0)
        if (position == 1 and not continued) or "=" in word:
            return word
        return names.get(word.lower(), word)

    return TOKEN.sub(swap, line)


def reorder(text, cell, ports, source="kpex netlist"):
    """kpex's netlist of cell with the ports, names and order of the schematic's .subckt line"""
    lines = text.splitlines()
    (first, last), ends, found = subckt(lines, cell, source)
    body = inner_nets(lines, last + 1, ends)
    wanted = {port.lower(): port for port in ports}
    given = {port.lower(): port for port in found}

    # kpex names the substrate after the net of its taps (iovss here), so a port of its own means no tie, never joined
    extra = [port for port in found if port.lower() not in wanted]
    substrate = [port for port in extra if port.lower() in SUBSTRATE]
    if substrate:
        raise KpexError(f"{source}: kpex gives the substrate its own port {substrate[0]}, so the layout of {cell} "
                        f"does not tie the substrate to a labelled net, as the schematic has it")
    if extra:
        raise KpexError(f"{source}: ports {', '.join(extra)} of the kpex netlist are not ports of the schematic "
                        f"({' '.join(ports)})")

    # The LVS deck drops the pin of a net that reaches no device (vdd and vss, which only pass through
    # ufp_bias), while kpex keeps the net with its capacitance, so such a net is made a port again.
    missing = [port for port in ports if port.lower() not in given and port.lower() not in body]
    if missing:
        raise KpexError(f"{source}: ports {', '.join(missing)} of the schematic are not in the kpex netlist "
                        f"(its ports are {' '.join(found)})")

    header = [f"* ports in the order of the schematic's .subckt line", f".subckt {cell} {' '.join(ports)}"]
    renamed = [rename(line, wanted) for line in lines[last + 1:ends]]
    return "\n".join(lines[:first] + header + renamed + lines[ends:]) + "\n"


def merge_parallel(text):
    """devices of one kind and size on the same nets written as one line with their m summed, but
    for the npn13G2

    The 2.5D extraction gives wires no resistance, so devices in parallel are exactly in parallel;
    one line each makes the bench's runs several times slower for the same result. The kit's npn13G2
    draws one mismatch sample of its area for each instance, whatever its Nx and m, so each drawn HBT
    keeps a line of its own, where a merged line would give ten devices one sample."""
    lines = text.splitlines()
    kept, merged = [], {}
    for index, line in enumerate(lines):
        words = line.split()
        continued = index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+")
        if not words or not words[0].upper().startswith("X") or continued:
            kept.append(line)
            continue
        head = [word for word in words[1:] if "=" not in word]
        params = [word for word in words[1:] if "=" in word]
        if len(head) < 2 or words[1:len(head) + 1] != head or head[-1].lower() in APART:
            kept.append(line)
            continue
        counts = [word for word in params if word.lower().startswith("m=")]
        try:
            count = float(counts[0].split("=", 1)[1]) if counts else 1.0
        except ValueError:
            raise KpexError(f"cannot read the multiplier of: {line}") from None
        rest = tuple(word for word in params if not word.lower().startswith("m="))
        key = (tuple(head), rest)
        if key in merged:
            merged[key][1] += count
            continue
        merged[key] = [len(kept), count, words[0]]
        kept.append(None)
    for (head, rest), (position, count, name) in merged.items():
        kept[position] = " ".join([name, *head, *rest, f"m={count:g}"])
    return "\n".join(kept) + "\n"


NUMBERED = re.compile(r"^\\?\$\d+$")


def canonical(text):
    """the netlist with klayout-pex's numbered nets renamed in an order of the netlist's own

    kpex numbers the inner nets and the devices differently from one run to the next, and orders its
    capacitors by those numbers, so the same layout gave two texts. The devices are listed by model,
    parameters and named nets and numbered in that order, nets that reach a device are named in the
    order of the device lines, the rest by the capacitors that they carry, and every capacitor is
    written with its two nets in order and listed in that order."""
    lines = text.splitlines()
    found = statements(lines)
    opening = next((index for index, (_, _, words) in enumerate(found) if words[0].lower() == ".subckt"), None)
    closing = next((index for index, (_, _, words) in enumerate(found) if words[0].lower() == ".ends"), None)
    if opening is None or closing is None or closing < opening:
        raise KpexError("the kpex netlist has no .subckt with its .ends")
    body = [words for _, _, words in found[opening + 1:closing]]
    devices = [words for words in body if words[0][0] in "Xx"]
    capacitors = [words for words in body if words[0][0] in "Cc"]
    others = [words for words in body if words[0][0] not in "XxCc"]
    if others:
        raise KpexError(f"the kpex netlist holds an element this reader does not order: {' '.join(others[0])}")

    def kind(words):
        nets = [word for word in words[1:] if "=" not in word]
        params = [word for word in words[1:] if "=" in word]
        return (nets[-1].lower() if nets else "", params, ["" if NUMBERED.match(net) else net for net in nets[:-1]])

    devices = [[f"X${index + 1}", *words[1:]] for index, words in enumerate(sorted(devices, key=kind))]
    names = {}
    for words in devices:
        for word in words[1:]:
            if "=" not in word and NUMBERED.match(word) and word not in names:
                names[word] = f"n{len(names) + 1}"
    for words in capacitors:
        if len(words) != 4:
            raise KpexError(f"a capacitor of the kpex netlist is not NAME A B VALUE: {' '.join(words)}")
    alone = sorted({word for words in capacitors for word in words[1:3] if NUMBERED.match(word)} - set(names))

    def signature(net):
        return sorted((names.get(words[2] if words[1] == net else words[1], "?"), words[3])
                      for words in capacitors if net in words[1:3])

    for net in sorted(alone, key=signature):
        names[net] = f"n{len(names) + 1}"

    def renamed(word):
        return names.get(word, word)

    written = [" ".join([words[0], *(renamed(word) if "=" not in word else word for word in words[1:])])
               for words in devices]
    pairs = sorted((*sorted((renamed(words[1]), renamed(words[2]))), words[3]) for words in capacitors)
    written += [f"Cext_{index + 1} {first} {second} {value}" for index, (first, second, value) in enumerate(pairs)]
    head = [line for _, _, words in found[:opening + 1] for line in [" ".join(words)]]
    comments = [line for line in lines[:found[opening][0]] if line.startswith("*")]
    return "\n".join(comments + head[-1:] + written + [" ".join(found[closing][2])]) + "\n"


def extract(cell, out=Path("build"), schematic=None, kpex=None):
    """run klayout-pex on build/gds/CELL.gds and write build/kpex/CELL.spice in the schematic's port order"""
    out = Path(out)
    gds = out / "gds" / f"{cell}.gds"
    folder = out / "kpex"
    run = folder / cell
    raw = run / f"{cell}_kpex.spice"
    netlist = folder / f"{cell}.spice"
    schematic = Path(schematic) if schematic else SCHEMATICS / f"{cell}.spice"

    netlist.unlink(missing_ok=True)
    ports = schematic_ports(schematic, cell)
    if not gds.is_file():
        raise KpexError(f"{gds}: no layout of {cell} to extract")
    run.mkdir(parents=True, exist_ok=True)
    raw.unlink(missing_ok=True)

    log = run / "kpex_run.log"
    try:
        result = subprocess.run(command(kpex or KPEX, cell, gds.resolve(), run.resolve(), raw.resolve()),
                                capture_output=True, text=True)
    except OSError as error:
        raise KpexError(f"cannot run kpex ({error}); make install puts it in .kpex") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-15:])
        raise KpexError(f"kpex failed on {cell} with status {result.returncode}, see {log}\n{tail}")

    try:
        text = raw.read_text()
    except FileNotFoundError:
        raise KpexError(f"kpex wrote no netlist of {cell} at {raw}, see {log}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise KpexError(f"{raw}: cannot read the kpex netlist ({error})") from None
    text = canonical(merge_parallel(reorder(text, cell, ports, raw)))

    # write whole or not at all
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=f".{cell}.", suffix=".spice")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, netlist)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ufpadskew.kpex",
                                     description="klayout-pex netlists of built cells, in their schematics' port order")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build", type=Path)
    args = parser.parse_args(argv)
    for cell in args.cells:
        start = time.monotonic()
        try:
            netlist = extract(cell, args.out)
        except KpexError as error:
            print(f"kpex failed: {error}", file=sys.stderr)
            return 1
        print(f"{cell}: {netlist} ({time.monotonic() - start:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
