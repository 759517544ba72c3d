"""Shorter netlist of a drawn cell for the whole-sensor decks.

Magic's extraction lists every finger of a MOS device on its own. Fingers of
one device (same model, length and nets, source and drain either way round)
are merged back into one instance with the summed width, junction areas and
perimeters and ng set to their number, as the schematic writes them. Dummy
devices, whose terminals all sit on one net, are left out, as LVS leaves them
out. With --ground, each capacitor between two signal nets becomes one
capacitor of the same value from each of the two nets to the cell's ground,
so every net keeps at least the load it had with a quiet neighbour. That is
meant for cells whose inner nets stay at DC while the sensor runs, where the
coupling itself carries no signal. npn13G2 lines get selft=0, as the
schematic writes them: Magic leaves self-heating on, which costs about 8 %
of a whole-sensor deck's time and moves the sensing frequency by 0.02 %.
Other lines are copied unchanged.
"""
import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+0-9.eE]+?)([afpnum]?)$")


class NetlistError(ValueError):
    pass


def number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    try:
        return float(match.group(1)) * SCALE[match.group(2)]
    except ValueError as error:
        raise NetlistError(f"not a number: {text}") from error


def split_device(words):
    nets = [word for word in words[1:] if "=" not in word]
    params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    if len(nets) < 2:
        raise NetlistError(f"device line names no nets: {' '.join(words)}")
    return nets[:-1], nets[-1].lower(), params


def merge_fingers(devices):
    """MOS lines of one cell with the fingers of each device merged."""
    groups = {}
    for words in devices:
        nets, model, params = split_device(words)
        drain, gate, source, bulk = nets
        swapped = drain > source
        key = (model, params.get("l"), gate, bulk, *sorted((drain, source)))
        groups.setdefault(key, []).append((swapped, params, words[0]))
    lines = []
    for (model, length, gate, bulk, first, second), fingers in groups.items():
        totals = dict.fromkeys(SUMMED, 0.0)
        count = 0
        for swapped, params, _ in fingers:
            missing = [name for name in SUMMED if name not in params]
            if missing:
                raise NetlistError(f"{fingers[0][2]} has no {', '.join(missing)}")
            if swapped:
                own = {**params, "as": params["ad"], "ad": params["as"], "ps": params["pd"], "pd": params["ps"]}
            else:
                own = params
            for name in SUMMED:
                totals[name] += number(own[name])
            count += int(number(params.get("ng", "1")))
        sizes = " ".join(f"{name}={totals[name]:.6g}" for name in SUMMED)
        extra = " ".join(f"{k}={v}" for k, v in fingers[0][1].items() if k not in (*SUMMED, "l", "ng"))
        lines.append(f"{fingers[0][2]} {first} {gate} {second} {bulk} {model} {sizes} l={length} ng={count} {extra}".rstrip())
    return lines


def reduce_netlist(text, ground=None, supplies=()):
    """The netlist text reduced, with the number of MOS lines merged away and of
    capacitors moved to ground."""
    quiet = {ground, *supplies, "0"} if ground else set()
    lines, mos, merged, split, inside = [], [], 0, 0, False
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if inside:
                raise NetlistError("a subcircuit opens inside another")
            inside = True
            ports = [word for word in words[2:] if "=" not in word]
            missing = sorted(quiet - {"0"} - set(ports))
            if missing:
                raise NetlistError(f"the subcircuit has no port {', '.join(missing)}")
        elif keyword == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            merged_lines = merge_fingers(mos)
            merged += len(mos) - len(merged_lines)
            lines.extend(merged_lines)
            mos, inside = [], False
        elif inside and keyword.startswith("c") and ground:
            if len(words) < 4:
                raise NetlistError(f"capacitor line too short: {line}")
            name, first, second, value = words[:4]
            if first not in quiet and second not in quiet:
                lines.append(f"{name}a {first} {ground} {value}")
                lines.append(f"{name}b {second} {ground} {value}")
                split += 1
                continue
        elif inside and keyword.startswith("x"):
            nets, model, params = split_device(words)
            if len(set(nets)) == 1:
                continue
            if model == "npn13g2" and "selft" not in params:
                line = f"{line.rstrip()} selft=0"
            if model in MOS_MODELS:
                if len(nets) != 4:
                    raise NetlistError(f"MOS line without four nets: {line}")
                mos.append(words)
                continue
        lines.append(line)
    if inside:
        raise NetlistError("the subcircuit is not closed")
    return "\n".join(lines) + "\n", merged, split


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("--ground", help="move coupling capacitors to this port")
    parser.add_argument("--supply", action="append", default=[], help="a port that counts as ground for coupling")
    args = parser.parse_args(argv)
    try:
        text, merged, split = reduce_netlist(args.source.read_text(), args.ground, args.supply)
    except (OSError, NetlistError) as error:
        sys.exit(f"reduce_extracted.py: {error}")
    if merged == 0:
        sys.exit(f"reduce_extracted.py: {args.source} has no fingers to merge")
    args.target.write_text(f"* written by scripts/reduce_extracted.py from {args.source.name}\n" + text)
    print(f"{args.target}: {merged} MOS fingers merged, {split} coupling capacitors moved to ground")


if __name__ == "__main__":
    main()
