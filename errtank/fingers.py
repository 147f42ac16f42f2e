"""Magic's extraction of a drawn block with its parallel fingers as one device each.

Magic writes every finger of a multi-finger transistor as its own device. Fingers that share all four
nets and every size (w, l, ad, as, pd, ps) are one device with m = mult = their count: m multiplies
the currents, charges and noise, and the kit's models divide each device's mismatch by sqrt(l w mult),
as for that many fingers side by side. A device whose drain, gate, source and body are one net (the
shorted dummies at the ends of a row) carries no current and no charge, and is left out. Source and
drain are interchanged, with their areas and perimeters, where that makes two groups one. Every other
line, the capacitances among them, is copied as it is. With a schematic netlist given, the
subcircuit's ports are put in the schematic's order.

    python3 -m errtank.fingers IN.spice OUT.spice [SCHEMATIC.spice]
"""

import sys
from collections import OrderedDict
from pathlib import Path

SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def transistor(words):
    """(nets, model, sizes) of an extracted transistor line, or None for any other line."""
    if not words or words[0][0] not in "Xx" or len(words) < 6 or "fet" not in words[5]:
        return None
    if words[0].upper().startswith("XF"):
        raise ValueError(f"{words[0]} clashes with the merged devices' names")
    sizes = OrderedDict()
    for word in words[6:]:
        key, _, value = word.partition("=")
        if not value:
            raise ValueError(f"unexpected word {word!r} in {' '.join(words)}")
        sizes[key.lower()] = value
    if "m" in sizes or "mult" in sizes:
        raise ValueError(f"already multiplied: {' '.join(words)}")
    return words[1:5], words[5], sizes


def key_of(nets, model, sizes):
    """Group key, with drain and source in name order."""
    drain, gate, source, body = nets
    if source < drain:
        drain, source = source, drain
        sizes = OrderedDict((SWAPPED.get(k, k), v) for k, v in sizes.items())
    return (drain, gate, source, body, model, tuple(sorted(sizes.items())))


def port_order(text, ports):
    """The .subckt line of text with its ports in the order given, which must hold the same names."""
    lines = logical_lines(text)
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if sorted(p.lower() for p in words[2:]) != sorted(p.lower() for p in ports):
                raise ValueError(f"ports {words[2:]} are not the schematic's {ports}")
            lines[index] = " ".join([words[0], words[1], *ports])
            return "\n".join(lines) + "\n"
    raise ValueError("no .subckt line")


def schematic_ports(text, cell):
    for line in logical_lines(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise ValueError(f"no .subckt {cell} in the schematic")


def merge(text):
    """(merged netlist text, devices in, devices out, shorted dummies left out)."""
    groups, order, out, count, dummies = {}, [], [], 0, 0
    for line in logical_lines(text):
        device = transistor(line.split())
        if device is None:
            if line.split()[:1] and line.split()[0].lower() == ".ends":
                out.append(("devices", None))
            out.append(("line", line))
            continue
        count += 1
        nets, model, sizes = device
        if len(set(nets)) == 1:
            dummies += 1
            continue
        key = key_of(nets, model, sizes)
        if key not in groups:
            groups[key] = 0
            order.append(key)
        groups[key] += 1
    written, placed = [], False
    for kind, line in out:
        if kind == "devices":
            placed = True
            for index, key in enumerate(order):
                drain, gate, source, body, model, sizes = key
                size = " ".join(f"{k}={v}" for k, v in sizes)
                written.append(f"XF{index} {drain} {gate} {source} {body} {model} {size} mult={groups[key]} m={groups[key]}")
        else:
            written.append(line)
    if order and not placed:
        raise ValueError("no .ends to write the devices before")
    return "\n".join(written) + "\n", count, len(order), dummies


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    text, count, kept, dummies = merge(source.read_text())
    if len(argv) == 3:
        cell = next(line.split()[1] for line in logical_lines(text) if line.lower().startswith(".subckt"))
        text = port_order(text, schematic_ports(Path(argv[2]).read_text(), cell))
    note = (f"* Written by errtank/fingers.py from {source.name}: {count} fingers as {kept} devices, "
            f"{dummies} shorted dummies left out\n")
    target.write_text(note + text)
    print(f"{target}: {count} fingers as {kept} devices, {dummies} shorted dummies left out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
