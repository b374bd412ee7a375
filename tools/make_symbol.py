#!/usr/bin/env python3
"""Write an xschem symbol whose pins follow the order of the port pins in a schematic."""
import re
import sys
from pathlib import Path

DIRECTIONS = {"ipin.sym": "in", "opin.sym": "out", "iopin.sym": "inout"}


def ports(schematic):
    found = []
    for line in Path(schematic).read_text().splitlines():
        match = re.match(r"C \{(?:devices/)?(ipin|opin|iopin)\.sym\}.*\blab=([^\s}]+)", line)
        if match and match[2] not in [name for name, _ in found]:
            found.append((match[2], DIRECTIONS[match[1] + ".sym"]))
    return found


def symbol(name, pins):
    left = [pin for pin in pins if pin[1] == "in"]
    right = [pin for pin in pins if pin[1] != "in"]
    rows = max(len(left), len(right), 1)
    height = 20 * rows + 20
    lines = [
        "v {xschem version=3.4.7 file_version=1.2}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        f"T {{generated from {name}.sch by tools/make_symbol.py}} -130 {height // 2 + 10} 0 0 0.15 0.15 {{}}",
        "T {@symname} -60 -6 0 0 0.3 0.3 {}",
        f"T {{@name}} 135 {-height // 2 - 12} 0 0 0.2 0.2 {{}}",
        f"P 4 5 130 {-height // 2} -130 {-height // 2} -130 {height // 2} 130 {height // 2} 130 {-height // 2} {{}}",
    ]
    # Pins are written in the schematic's order, which xschem takes as the port order.
    for pin, direction in pins:
        group = left if direction == "in" else right
        side = -1 if direction == "in" else 1
        index = group.index((pin, direction))
        y = -height // 2 + 20 + 20 * index
        x = 150 * side
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin} dir={direction}}}")
        lines.append(f"L 4 {130 * side} {y} {x} {y} {{}}")
        anchor = 0 if side < 0 else 1
        lines.append(f"T {{{pin}}} {125 * side + (10 if side < 0 else 0)} {y - 4} 0 {anchor} 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    for path in sys.argv[1:]:
        path = Path(path)
        path.with_suffix(".sym").write_text(symbol(path.stem, ports(path)))
