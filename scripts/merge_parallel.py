"""Merges the parallel MOS units of an extracted subcircuit into one instance each, for simulation.

Magic extracts every finger of a drawn unit array as its own device, so the CCCS core comes out with
over 500 PSP instances, and the trim benches ran five to six times slower than on the schematic.
Devices with the same model, size and nets (drain and source either way round) are one instance here,
with their widths and fingers added, as a schematic writes a unit array. The kit divides a device's
threshold and mobility spread by sqrt(m W L), and draws its width and length with an absolute spread
of a few nanometres, so the merged instance draws the spread of the average of its units, as the
units drawn apart do. An instance with m = their count would draw one width for all of them, which
for 1 um fingers is a 0.3% spread of the whole array. Junction areas and perimeters are summed on
each net, and every capacitor is kept as extracted."""

import re
import sys
from pathlib import Path

MOS = re.compile(r"sg13_(hv|lv)_(nmos|pmos)$")
JUNCTION = ("ad", "as", "pd", "ps")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    """An extracted netlist that cannot be read."""


def value(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def parse_instance(line):
    words = line.split()
    params = {}
    nets = []
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            params[key.lower()] = text
        else:
            nets.append(word)
    if len(nets) < 2:
        raise NetlistError(f"an instance with no model: {line!r}")
    return words[0], nets[:-1], nets[-1], params


def merge(lines):
    """The lines of a netlist with parallel MOS instances merged; other lines are kept in place."""
    groups, order, out = {}, [], []
    for number, line in enumerate(lines, start=1):
        if line.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not read")
        if not line[:1].lower() == "x":
            out.append(line)
            continue
        name, nets, model, params = parse_instance(line)
        if not MOS.match(model):
            out.append(line)
            continue
        if len(nets) != 4:
            raise NetlistError(f"line {number}: {name} has {len(nets)} nets, not 4")
        drain, gate, source, bulk = nets
        for size in ("w", "l"):
            if size not in params:
                raise NetlistError(f"line {number}: {name} has no {size}")
            value(params[size])
        # w is the width of all of a device's fingers, so units are grouped by the width of one
        fingers = value(params.pop("ng", "1"))
        params["w"] = f"{value(params['w']) / fingers:.6g}"
        count = value(params.pop("m", "1")) * fingers
        if count != int(count):
            raise NetlistError(f"line {number}: {name} has {count:g} fingers")
        junctions = {key: value(params.pop(key, "0")) for key in JUNCTION}
        first, second = sorted((drain, source))
        key = (model, gate, bulk, first, second, tuple(sorted(params.items())))
        if key not in groups:
            groups[key] = {"name": name, "count": 0.0, "areas": {first: 0.0, second: 0.0},
                           "perimeters": {first: 0.0, second: 0.0}, "slot": len(out)}
            order.append(key)
            out.append(None)
        group = groups[key]
        group["count"] += count
        # a device with drain and source on one net adds both of its junctions to that net
        group["areas"][drain] += count * junctions["ad"]
        group["areas"][source] += count * junctions["as"]
        group["perimeters"][drain] += count * junctions["pd"]
        group["perimeters"][source] += count * junctions["ps"]

    for key in order:
        model, gate, bulk, first, second, params = key
        group = groups[key]
        count = int(group["count"])
        shared = 2 if first == second else 1
        area_d = group["areas"][first] / shared
        area_s = group["areas"][second] / shared
        perimeter_d = group["perimeters"][first] / shared
        perimeter_s = group["perimeters"][second] / shared
        words = [group["name"], first, gate, second, bulk, model]
        words += [f"{name}={value(text) * count:.6g}" if name == "w" else f"{name}={text}" for name, text in params]
        words += [f"ad={area_d:.6g}", f"as={area_s:.6g}", f"pd={perimeter_d:.6g}", f"ps={perimeter_s:.6g}"]
        if count != 1:
            words.append(f"ng={count}")
        out[group["slot"]] = " ".join(words)
    return out


def main():
    if len(sys.argv) != 3:
        raise NetlistError("usage: merge_parallel.py EXTRACTED.spice MERGED.spice")
    source = Path(sys.argv[1])
    if not source.is_file():
        raise NetlistError(f"no extracted netlist {source}")
    lines = source.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"{source} holds no subcircuit")
    merged = merge(lines)
    devices = sum(1 for line in merged if line[:1].lower() == "x")
    header = f"* merged for simulation by scripts/merge_parallel.py from {source.name}: {devices} instances"
    Path(sys.argv[2]).write_text("\n".join([header] + merged) + "\n")
    print(f"{source}: {sum(1 for line in lines if line[:1].lower() == 'x')} instances merged into {devices}")


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        sys.exit(1)
