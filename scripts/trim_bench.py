"""Full-scale and transfer benches on the DAC and CCCS, OUT held at mid-rail.

Both search the trim code as the channel does (five trials, rounding leg off, a bit kept while the
source is weaker than the sink), then measure with the rounding leg on. Every setting is a point of
one DC sweep, so the search reads its five trials from a table of all 32."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
FULL_SCALE = 63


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


def sweep_body(settings, vddl):
    """The bench body with every logic line driven from the swept index: at index i the lines take
    the levels of settings[i]."""
    body = (ROOT / "tb" / "dac_cccs.sp").read_text()
    steps = [levels(*setting) for setting in settings]

    def source(match):
        name, node = match[1], match[2]
        terms = [f"(abs(v(index)-{index})<0.5)" for index, step in enumerate(steps) if step[name]]
        return f"B{name} {node} 0 v={vddl:.4g}*(" + ("+".join(terms) or "0") + ")"

    body, count = LINE.subn(source, body)
    if count != 18:
        raise MeasureError(f"tb/dac_cccs.sp has {count} logic line sources, not 18")
    return body + "\nVindex index 0 0\n"


def deck(settings, vddl, data):
    lines = [
        "stimcal dac and cccs at mid-rail",
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f'.include "{Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")}"',
        sweep_body(settings, vddl),
        "Xcccs avdd 0 x vmid out y y isrc isnk itail icasn icasp t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 rnd rndb cccs",
        ".option reltol=1e-4",
        ".save i(vout)",
        ".control",
        f"dc Vindex 0 {len(settings) - 1} 1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} i(vout)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def solve(folder, name, settings):
    """OUT current in uA at each (code, trim, rounding) setting, positive when sourced into OUT."""
    vddl = float(os.environ["SIGNOFF_VDDL"])
    (folder / f"{name}.cir").write_text(deck(settings, vddl, f"{name}.data"))
    done = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if done.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed in {name} ({errors[:1]}); see {folder / (name + '.log')}")
    data = measure.load_wrdata(folder / f"{name}.data", ["i(vout)"], scale="index")
    if list(np.round(data["index"])) != list(range(len(settings))) or np.any(np.abs(data["index"] - np.round(data["index"])) > 1e-6):
        raise MeasureError(f"{name}: the sweep did not visit every setting once")
    return [1e6 * value for value in data["i(vout)"]]


TRIALS = [(sign * FULL_SCALE, trim, False) for trim in range(32) for sign in (1, -1)]


def search(currents):
    """The channel's trim search on static currents, rounding leg off. currents maps each setting of
    TRIALS to its output current."""
    def source_weak(trial):
        return currents[(FULL_SCALE, trial, False)] < -currents[(-FULL_SCALE, trial, False)]
    return measure.sar_trim(source_weak)


def solve_trials(folder, name, extra):
    """Currents of every search trial and of the extra settings, from one sweep."""
    settings = TRIALS + list(extra)
    return dict(zip(settings, solve(folder, name, settings)))


def fullscale(folder):
    extra = [(-FULL_SCALE, 0, True)] + [(FULL_SCALE, trim, True) for trim in range(32)]
    currents = solve_trials(folder, "fullscale", extra)
    trim = search(currents)
    return {"sink_ua": -currents[(-FULL_SCALE, 0, True)], "source_ua": currents[(FULL_SCALE, trim, True)],
            "trim_code": trim}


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
    trim = search(solve_trials(folder, "search", []))
    codes = list(range(-FULL_SCALE, FULL_SCALE + 1))
    currents = solve(folder, "transfer", [(code, trim, True) for code in codes])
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
