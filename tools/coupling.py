"""Drawn coupling capacitance between two nets, summed from an extracted netlist"""

import sys
from pathlib import Path

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def value(text: str) -> float:
    """A SPICE number: plain, exponent or scale suffix."""
    text = text.lower()
    try:
        return float(text)
    except ValueError:
        pass
    for suffix, scale in SUFFIX.items():
        if text.endswith(suffix):
            return float(text[: -len(suffix)]) * scale
    raise ValueError(f"not a number: {text}")


def coupling(path: Path, net_a: str, net_b: str) -> tuple[float, int]:
    """Sum of the capacitors between net_a and net_b, and how many there are."""
    pair = {net_a.lower(), net_b.lower()}
    total, count = 0.0, 0
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC" and {words[1].lower(), words[2].lower()} == pair:
            total += value(words[3])
            count += 1
    return total, count


def main() -> int:
    if len(sys.argv) != 4:
        print("usage: coupling.py EXTRACTED.spice NET_A NET_B", file=sys.stderr)
        return 2
    path, net_a, net_b = Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    text = path.read_text()
    # refuse a netlist that lacks either net: a missing net is not zero coupling
    for net in (net_a, net_b):
        if f" {net.lower()} " not in f" {text.lower()} ".replace("\n", " "):
            print(f"{path}: no net {net}", file=sys.stderr)
            return 1
    total, count = coupling(path, net_a, net_b)
    print(f"{net_a}-{net_b} coupling = {total * 1e15:.3f} fF ({count} capacitors)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
