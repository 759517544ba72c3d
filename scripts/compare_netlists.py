"""Sensing frequency on the shortened netlists against Magic's, from the
outputs of signoff sim that make netlist_check writes."""
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"\b(freq_mhz|site_freq_mhz)=([-+0-9.eE]+)")


def frequencies(path):
    figures = dict(FIGURE.findall(Path(path).read_text()))
    if set(figures) != {"freq_mhz", "site_freq_mhz"}:
        raise ValueError(f"{path} holds no local and site frequency")
    return {name: float(value) for name, value in figures.items()}


def main(folder, corners):
    print(f"{'corner':<16} {'figure':<14} {'shortened':>10} {'Magic':>10} {'difference':>11}")
    for corner in corners:
        shortened = frequencies(Path(folder) / f"shortened_{corner}.txt")
        magic = frequencies(Path(folder) / f"magic_{corner}.txt")
        for name in ("freq_mhz", "site_freq_mhz"):
            difference = 100 * (shortened[name] / magic[name] - 1)
            print(f"{corner:<16} {name:<14} {shortened[name]:10.4f} {magic[name]:10.4f} {difference:10.3f} %")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: compare_netlists.py FOLDER CORNER...")
    try:
        main(sys.argv[1], sys.argv[2:])
    except (OSError, ValueError) as error:
        sys.exit(f"compare_netlists.py: {error}")
