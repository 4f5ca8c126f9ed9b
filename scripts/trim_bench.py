"""Full-scale and transfer benches: the DAC and CCCS with their level shifters, OUT held at mid-rail.

Both search the trim code as the channel does (five trials, rounding leg off, a bit kept while the
source is weaker than the sink), then measure with the rounding leg on. Each setting is one step of a
transient staircase, because a DC sweep through the level shifters needs gmin stepping at every
point."""

import os
import re
import subprocess
import sys
from pathlib import Path

import measure
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
FULL_SCALE = 63


# Each setting is held for a step and its current averaged from a settled time to the end of the
# step. A swing from full sink to full source takes 2 us to settle within 0.01%, a single code 0.5 us.
# The 127-code staircase runs at reltol 1e-3, which halves its time and moved the tt transfer error
# by 7e-6% of full scale against 1e-4; the search keeps 1e-4 because it compares currents 0.3% apart.
WIDE = (2.5e-6, 2e-6, 1e-4)
NARROW = (1e-6, 0.6e-6, 1e-3)
EDGE = 2e-9
LINE = re.compile(r"^V(p[0-5]|n[0-5]|t[0-4]|rnd) (l_\S+) 0 .*$", re.M)


def levels(code, trim, rounding):
    """Logic line levels for a signed code: positive sources at OUT through the NMOS bank."""
    bank = "n" if code > 0 else "p"
    values = {f"{kind}{bit}": 0 for kind in "pn" for bit in range(6)}
    for bit in range(6):
        values[f"{bank}{bit}"] = (abs(code) >> bit) & 1
    for bit in range(5):
        values[f"t{bit}"] = (trim >> bit) & 1
    values["rnd"] = int(rounding)
    return values


def staircase(settings, vddl, step):
    """The bench body with every logic line turned into a PWL that steps through the settings."""
    body = (ROOT / "tb" / "dac_cccs.sp").read_text()
    steps = [levels(*setting) for setting in settings]

    def source(match):
        name, node = match[1], match[2]
        points = [(0.0, steps[0][name])]
        for index in range(1, len(steps)):
            if steps[index][name] != steps[index - 1][name]:
                points += [(index * step, steps[index - 1][name]), (index * step + EDGE, steps[index][name])]
        return f"V{name} {node} 0 pwl(" + " ".join(f"{time:.9g} {level * vddl:.4g}" for time, level in points) + ")"

    body, count = LINE.subn(source, body)
    if count != 18:
        raise MeasureError(f"tb/dac_cccs.sp has {count} logic line sources, not 18")
    return body


def deck(settings, vddl, step, reltol, data):
    lines = [
        "stimcal dac and cccs at mid-rail",
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f'.include "{Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")}"',
        staircase(settings, vddl, step),
        "Xcccs avdd 0 x vmid out y y isrc isnk itail icasn icasp t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 rnd rndb cccs",
        # Gear stopped 17 of 180 sampled runs with a time step too small, 0.6 to 6 ns into a logic
        # edge through the kit buffers. Trapezoidal integration ran all 17; plain, it rang by 3.5 uA
        # peak to peak on the held output and moved a mean by 0.025 uA, and damped by xmu 0.49 it
        # stays within 0.001 uA of gear and moves the transfer error by 0.002% of full scale.
        f".option reltol={reltol:g} method=trap xmu=0.49",
        ".save i(vout)",
        ".control",
        f"tran 10n {len(settings) * step:.9g} 0 50n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} i(vout)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def solve(folder, name, settings, timing=WIDE):
    """OUT current in uA at each (code, trim, rounding) setting, positive when sourced into OUT."""
    vddl = float(os.environ["SIGNOFF_VDDL"])
    step, settled, reltol = timing
    (folder / f"{name}.cir").write_text(deck(settings, vddl, step, reltol, f"{name}.data"))
    done = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if done.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed in {name} ({errors[:1]}); see {folder / (name + '.log')}")
    data = measure.load_wrdata(folder / f"{name}.data", ["i(vout)"])
    return [1e6 * value for value in measure.step_means(data["time"], data["i(vout)"], step, len(settings), settled)]


def search(folder):
    """The channel's trim search on static currents, rounding leg off."""
    def source_weak(trial):
        source, sink = solve(folder, f"trial{trial}", [(FULL_SCALE, trial, False), (-FULL_SCALE, trial, False)])
        return source < -sink
    return measure.sar_trim(source_weak)


def fullscale(folder):
    trim = search(folder)
    sink, source = solve(folder, "fullscale", [(-FULL_SCALE, 0, True), (FULL_SCALE, trim, True)])
    return {"sink_ua": -sink, "source_ua": source, "trim_code": trim}


def transfer_error_pct(currents):
    """Largest deviation over all codes from the line through code 0 and the full scale of the same sign,
    in percent of full scale. currents maps every code from -63 to 63 to its output current."""
    if sorted(currents) != list(range(-FULL_SCALE, FULL_SCALE + 1)):
        raise MeasureError("the transfer needs every code from -63 to 63")
    zero, worst = currents[0], 0.0
    for sign in (1, -1):
        full = currents[sign * FULL_SCALE]
        if full == zero:
            raise MeasureError("the full scale equals the zero-code current")
        for magnitude in range(1, FULL_SCALE):
            ideal = zero + (full - zero) * magnitude / FULL_SCALE
            worst = max(worst, abs(currents[sign * magnitude] - ideal) / abs(full - zero) * 100)
    return worst


def transfer(folder):
    trim = search(folder)
    codes = list(range(-FULL_SCALE, FULL_SCALE + 1))
    currents = solve(folder, "transfer", [(code, trim, True) for code in codes], NARROW)
    return {"error_pct": transfer_error_pct(dict(zip(codes, currents))), "trim_code": trim}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    bench = {"fullscale": fullscale, "transfer": transfer}[sys.argv[1]]
    print("\n".join(measure.figure_lines(bench(folder))))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, IndexError) as error:
        print(f"trim bench failed: {error!r}", file=sys.stderr)
        sys.exit(1)
