"""Same-draw check: the threshold shift that ngspice draws for each transistor of the analog chain,
read in the channel deck and in each of the model's parameter sessions at the same corner and seed.

Run by signoff as a command bench. Each deck is the one that its bench writes, with its control
section replaced by a 10 ns transient and the probes."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import channel
import model_params
import trim_bench
from measure import MeasureError

KIT_MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
PROBE = re.compile(r"^probe (\d+) = (\S+)$")


def block_devices(netlist, cell):
    """Instance names of the kit transistors in a cell of a netlist, in order."""
    inside, names = False, []
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            kind = next((word.lower() for word in words[1:] if word.lower() in KIT_MOS), None)
            if kind:
                names.append((words[0].lower(), kind))
    if not names:
        raise MeasureError(f"no kit transistors in cell {cell}")
    return names


def probes(netlist, blocks):
    """Device paths below the chain's instances, for every kit transistor of the given blocks."""
    instances = {line.split()[-1]: line.split()[0].lower() for line in trim_bench.chain_lines()}
    return [f"{instances[cell]}.{name}.n{kind}" for cell in blocks for name, kind in block_devices(netlist, cell)]


def probe_control(paths, prefix, uic):
    lines = [".control", f"tran 1n 10n 0 1n{' uic' if uic else ''}"]
    for index, path in enumerate(paths):
        lines += [f"let probe_{index} = @n.{prefix}{path}[delvto]", f'echo "probe {index} = $&probe_{index}"']
    return lines + [".endc"]


def with_probes(text, paths, prefix="", uic=False):
    """A deck's text with its control section replaced by the probe run."""
    head, found, rest = text.partition(".control")
    if not found or ".endc" not in rest:
        raise MeasureError("the deck has no control section")
    return head + "\n".join(probe_control(paths, prefix, uic)) + rest.split(".endc", 1)[1]


def read_probes(log, count):
    values = {}
    for line in log.splitlines():
        match = PROBE.match(line.strip())
        if match:
            index = int(match.group(1))
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"probe {index} reads '{match.group(2)}'") from None
            if index in values or not math.isfinite(value):
                raise MeasureError(f"probe {index} is repeated or not a finite number")
            values[index] = value
    if sorted(values) != list(range(count)):
        raise MeasureError(f"read {len(values)} of {count} probes")
    return [values[index] for index in range(count)]


def run(folder, name, text, count):
    (folder / f"{name}.cir").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise MeasureError(f"ngspice failed in {name}; see {folder / (name + '.log')}")
    return read_probes(log, count)


def sessions(vdd, vddl):
    """Each parameter session's deck and the chain blocks that it expands."""
    dc_segments, dc_load, dc_options = model_params.dc_session()
    settle_segments, settle_load, settle_options = model_params.settling_session()
    return {
        "dc": (trim_bench.deck(dc_segments, vdd, "dc.data", dc_load, **dc_options)[0], trim_bench.CHAIN),
        "settling": (trim_bench.deck(settle_segments, vdd, "settling.data", settle_load, **settle_options)[0],
                     trim_bench.CHAIN),
        "integrator": (model_params.integrator_deck(vdd), trim_bench.CHAIN[:3]),
        "comparator": (model_params.comparator_deck(vdd, vddl), trim_bench.CHAIN[:1]),
    }


def differences(reference, values):
    """Largest magnitude of the difference of two lists of threshold shifts, in mV."""
    if len(reference) != len(values) or not values:
        raise MeasureError("the probe lists differ in length")
    return max(abs(a - b) for a, b in zip(reference, values)) * 1e3


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vddl = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDL"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    every = probes(netlist, trim_bench.CHAIN)

    channel.build_rtl(folder)
    channel.deck(folder, vddl, channel.TRAIN_CODES[:1])
    text = (folder / "channel.cir").read_text()
    reference = run(folder, "channel_probe", with_probes(text, every, "xchan.", uic=True), len(every))

    figures = {"devices": len(every),
               "delvto_rms_mv": (sum(value * value for value in reference) / len(reference)) ** 0.5 * 1e3}
    worst = 0.0
    for name, (text, blocks) in sessions(vdd, vddl).items():
        paths = probes(netlist, blocks)
        values = run(folder, f"{name}_probe", with_probes(text, paths), len(paths))
        figures[f"{name}_difference_mv"] = differences(reference[:len(paths)], values)
        worst = max(worst, figures[f"{name}_difference_mv"])
    figures["difference_mv"] = worst
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, subprocess.CalledProcessError, KeyError) as error:
        print(f"same_draw bench failed: {error}", file=sys.stderr)
        sys.exit(1)
