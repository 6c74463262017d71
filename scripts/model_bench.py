#!/usr/bin/env python3
"""Block runs, then the real-number column model: the model and agree benches."""
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

I_REF = 100e-9
RAMP_FROM_NA, RAMP_TO_NA, RAMP_STEP_NA = 98.0, 202.0, 0.025
RAMP_POINTS = 8
# ideal codes of the ramp copies; the peak loss is read between the last two
# of these, where STROBE's release leaves the first stage at its rail
RAMP_CODES = (-2, -0.5, 0.5, 1.5, 8, 64, 160, 250)
PEAK_LOSS_FROM, PEAK_LOSS_TO = 64, 250

# Clock edge to the steering switches, plus CMP to the synchroniser. The
# product's logic switches about 1 ns after its edge, with the 1 ns edges that
# the block runs give their sources. The co-simulated codes bench has the same
# 1 ns from d_cosim, and sees CMP through 10 kOhm and 20 fF and a bridge of
# 0.1 ns: 1 + 0.3 ns.
PRODUCT_CONTROL_DELAY = 1e-9
COSIM_CONTROL_DELAY = 1.3e-9


class BenchError(Exception):
    pass


def figures_of(text, names):
    """The last value printed as 'name = number' for each name; each must be there."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name}\s+=\s+([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if not values:
            raise BenchError(f"no figure {name} in the run's output")
        try:
            found[name] = float(values[-1])
        except ValueError as error:
            raise BenchError(f"figure {name} is not a number: {values[-1]}") from error
        if not math.isfinite(found[name]):
            raise BenchError(f"figure {name} is {values[-1]}")
    return found


def inline(path):
    """A project file with its own project includes written in, and $ROOT set."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and (ROOT / match.group(1)).is_file():
            lines += inline(ROOT / match.group(1)).splitlines()
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def compose(deck, folder, header, netlist, stdcells):
    """The deck with the corner's header and the cells after its title line."""
    lines = inline(ROOT / deck).splitlines()
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}",
                      f".include {stdcells}"] + lines[1:]) + "\n"
    path = folder / pathlib.Path(deck).name
    path.write_text(text)
    return path


def check_log(text, deck):
    """A simulator error, a file it could not open, or co-simulator ports that do
    not match voids the run, even where ngspice exits 0."""
    for line in text.splitlines():
        if ((re.search(r"\berror\b", line, re.IGNORECASE) and "error_" not in line)
                or re.search(r"unable to open|mismatched xspice", line, re.IGNORECASE)):
            raise BenchError(f"{deck}: {line.strip()}")


def simulate(deck, folder, header, netlist, stdcells, names, timeout=3600):
    path = compose(deck, folder, header, netlist, stdcells)
    log = path.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited {done.returncode} on {deck}; see {log}")
    check_log(text, deck)
    return figures_of(text, names)


# ---- parameters from the block runs ----

COPY_NAMES = ("copy_error_pct", "copy_slope_pct_per_v")
COPY_LEVEL = 0.53   # middle of the si_copy bench's window on INT


def ramp_names():
    names = ["c_int_pf"]
    for k in range(1, RAMP_POINTS + 1):
        names += [f"overdrive_mv_{k}", f"offset_mv_{k}", f"delay_ns_{k}", f"v_m_mv_{k}"]
    return names


def parameters(copy, ramp, control_delay):
    """The model's parameter file from the SI cell's and the comparator's runs."""
    lines = [
        f"i_ref {I_REF:.6e}",
        f"copy_error {copy['copy_error_pct'] / 100:.6e}",
        f"copy_level {COPY_LEVEL}",
        f"copy_slope {copy['copy_slope_pct_per_v'] / 100:.6e}",
        # the ramp runs carry the column cascode, so P's slope is in their offsets
        "pixel_slope 0",
        f"c_int {ramp['c_int_pf'] * 1e-12:.6e}",
        f"v_m {ramp['v_m_mv_1'] / 1000:.6e}",
        f"control_delay {control_delay:.6e}",
    ]
    for k in range(1, RAMP_POINTS + 1):
        lines.append(f"point {ramp[f'overdrive_mv_{k}'] / 1000:.6e} "
                     f"{ramp[f'delay_ns_{k}'] * 1e-9:.6e} {ramp[f'offset_mv_{k}'] / 1000:.6e}")
    return "\n".join(lines) + "\n"


def peak_loss_pct(ramp):
    """How much of INT's peak rise is lost as the peak grows, in percent: the
    fall of INT's offset from the code-64 copy to the code-250 copy over the
    rise of their ideal peaks. Charge that leaves INT with P at the end of
    the fixed time shows here."""
    low = RAMP_CODES.index(PEAK_LOSS_FROM) + 1
    high = RAMP_CODES.index(PEAK_LOSS_TO) + 1
    rise = ramp[f"overdrive_mv_{high}"] - ramp[f"overdrive_mv_{low}"]
    if rise <= 0:
        raise BenchError("the ramp copies' peaks do not rise with their codes")
    return 100 * (ramp[f"offset_mv_{low}"] - ramp[f"offset_mv_{high}"]) / rise


# ---- the model in Icarus ----

def build_model(folder):
    image = folder / "model_ramp.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-I", "tb", "-o", str(image), "tb/model_ramp.sv",
                           "model/column_model.sv"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"the model does not build:\n{done.stdout}{done.stderr}")
    return image


def run_model(image, params, start_na, stop_na, step_na):
    """Codes of the model over a ramp: a list of (current in nA, code, flag, crossing in clocks)."""
    done = subprocess.run(["vvp", "-n", str(image), f"+params={params}", f"+from={start_na}",
                           f"+to={stop_na}", f"+step={step_na}"],
                          cwd=ROOT, capture_output=True, text=True, timeout=1800)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise BenchError(f"the model stopped:\n{done.stdout[-2000:]}{done.stderr}")
    return parse_ramp(done.stdout)


def parse_ramp(text):
    points = []
    for line in text.splitlines():
        if not line.startswith("ramp"):
            continue
        fields = line.split()
        if len(fields) != 5:
            raise BenchError(f"unreadable ramp line: {line}")
        try:
            points.append((float(fields[1]), int(fields[2]), int(fields[3]), float(fields[4])))
        except ValueError as error:
            raise BenchError(f"unreadable ramp line: {line}") from error
    counted = re.findall(r"^conversions = (\d+)\s*$", text, re.MULTILINE)
    if len(counted) != 1 or int(counted[0]) != len(points) or not points:
        raise BenchError("the model's ramp is incomplete")
    return points


# ---- linearity ----

def transitions(points):
    """Current at which each code is first reached over a rising ramp, for the
    codes whose transition the ramp shows: {code: current}."""
    currents = [point[0] for point in points]
    if any(later <= earlier for earlier, later in zip(currents, currents[1:])):
        raise BenchError("the ramp's currents do not rise")
    levels = {}
    for current, code, _flag, _crossing in points[1:]:
        for k in range(points[0][1] + 1, code + 1):
            levels.setdefault(k, current)
    if len(levels) < 2:
        raise BenchError("the ramp shows fewer than two code transitions")
    return levels


def end_point_line(levels):
    first, last = min(levels), max(levels)
    width = (levels[last] - levels[first]) / (last - first)
    if width <= 0:
        raise BenchError("the ramp has no gain")
    return first, last, width


def inl_lsb(points):
    """Largest INL against the end-point line through the first and last transitions."""
    levels = transitions(points)
    first, last, width = end_point_line(levels)
    return max(abs((levels[k] - levels[first]) / width - (k - first)) for k in range(first, last + 1)
               if k in levels)


def dnl_lsb(points):
    """Largest DNL against the same line's code width."""
    levels = transitions(points)
    first, last, width = end_point_line(levels)
    return max(abs((levels[k + 1] - levels[k]) / width - 1) for k in range(first, last))


def span(points):
    """First and last code transitions that the ramp shows."""
    levels = transitions(points)
    return min(levels), max(levels)


def nonmonotonic_steps(points):
    return sum(1 for earlier, later in zip(points, points[1:]) if later[1] < earlier[1])


def code_at(points, current_na):
    for current, code, flag, crossing in points:
        if abs(current - current_na) < 1e-6:
            return code, flag, crossing
    raise BenchError(f"the model did not convert {current_na} nA")


# ---- benches ----

def environment():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        stdcells = pathlib.Path(os.environ["PDK_ROOT"]) / STDCELLS
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this through signoff") from missing
    if not stdcells.is_file():
        raise BenchError(f"no standard-cell netlist at {stdcells}")
    return folder, header, netlist, stdcells


def block_runs(folder, header, netlist, stdcells, control_delay):
    copy = simulate("benches/si_copy.sp", folder, header, netlist, stdcells, COPY_NAMES)
    ramp = simulate("benches/ramp.sp", folder, header, netlist, stdcells, ramp_names())
    params = folder / "model.params"
    params.write_text(parameters(copy, ramp, control_delay))
    return copy, ramp, params


def model_bench():
    folder, header, netlist, stdcells = environment()
    copy, ramp, params = block_runs(folder, header, netlist, stdcells, PRODUCT_CONTROL_DELAY)
    image = build_model(folder)
    points = run_model(image, params, RAMP_FROM_NA, RAMP_TO_NA, RAMP_STEP_NA)
    with open(folder / "ramp.csv", "w") as out:
        out.write("current_na,code,flag,crossing_clocks\n")
        for point in points:
            out.write("%.4f,%d,%d,%.4f\n" % point)

    print(f"copy_error_pct = {copy['copy_error_pct']:.6g}")
    print(f"c_int_pf = {ramp['c_int_pf']:.6g}")
    print(f"v_m_mv = {ramp['v_m_mv_1']:.6g}")
    for k in range(1, RAMP_POINTS + 1):
        print(f"delay_ns_{k} = {ramp[f'delay_ns_{k}']:.6g}")
        print(f"offset_mv_{k} = {ramp[f'offset_mv_{k}']:.6g}")
    print(f"peak_loss_pct = {peak_loss_pct(ramp):.4g}")
    for current in (110.0, 150.0, 190.0):
        code, _flag, _crossing = code_at(points, current)
        print(f"code_{int(current)} = {code}")
    first, last = span(points)
    print(f"first_transition = {first}")
    print(f"last_transition = {last}")
    print(f"dnl_lsb = {dnl_lsb(points):.4g}")
    print(f"inl_lsb = {inl_lsb(points):.4g}")
    print(f"nonmonotonic_steps = {nonmonotonic_steps(points)}")


CODES_NAMES = ("current_0_na", "current_1_na", "current_2_na", "code_0", "code_1", "code_2")


def agree_bench():
    folder, header, netlist, stdcells = environment()
    transistors = simulate("benches/codes.sp", folder, header, netlist, stdcells, CODES_NAMES)
    _copy, _ramp, params = block_runs(folder, header, netlist, stdcells, COSIM_CONTROL_DELAY)
    image = build_model(folder)
    transistor_codes, model_codes = [], []
    for k in range(3):
        current = transistors[f"current_{k}_na"]
        model, _flag, _crossing = code_at(run_model(image, params, current, current, 1.0), current)
        transistor_codes.append(transistors[f"code_{k}"])
        model_codes.append(model)
        print(f"transistor_{k} = {int(transistors[f'code_{k}'])}")
        print(f"model_{k} = {model}")
    print(f"code_diff_lsb = {code_difference(transistor_codes, model_codes):g}")


def code_difference(transistor_codes, model_codes):
    """Largest difference between the codes, in either direction."""
    if len(transistor_codes) != len(model_codes) or not transistor_codes:
        raise BenchError("the transistor and model codes do not pair up")
    for code in transistor_codes:
        if code < 0 or code > 255 or code != int(code):
            raise BenchError(f"the transistor column gave no code ({code})")
    return max(abs(model - transistor) for transistor, model in zip(transistor_codes, model_codes))


def with_control_delay(params, delay, folder):
    """A copy of a parameter file with another control delay."""
    text = re.sub(r"^control_delay .*$", f"control_delay {delay:.6e}", params.read_text(),
                  flags=re.MULTILINE)
    path = folder / f"{params.parent.name}.params"
    path.write_text(text)
    return path


def compare(models, sweeps):
    """Model codes against the transistor codes of recorded code-bench runs, as
    lines of corner, current, transistor code and model code. The model takes
    the co-simulation's control delay, as the code bench has it."""
    rows = []
    for log in sorted(sweeps.glob("*/spec/codes/*/run.log")):
        corner = log.parent.name.split("_i0_")[0]
        params = models / "spec" / "model" / corner / "model.params"
        if not params.is_file():
            raise BenchError(f"no model parameters for {corner} at {params}")
        image = build_model(log.parent)
        params = with_control_delay(params, COSIM_CONTROL_DELAY, log.parent)
        figures = figures_of(log.read_text(), [f"current_{k}_na" for k in range(4)] +
                             [f"code_{k}" for k in range(4)])
        for k in range(4):
            current = figures[f"current_{k}_na"]
            model, _flag, _crossing = code_at(run_model(image, params, current, current, 1.0), current)
            rows.append((corner, current, int(figures[f"code_{k}"]), model))
    if not rows:
        raise BenchError(f"no code-bench runs under {sweeps}")
    for corner, current, transistor, model in rows:
        print(f"{corner} {current:.1f} {transistor} {model} {model - transistor:+d}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("model", "agree", "compare"))
    parser.add_argument("folders", nargs="*", type=pathlib.Path,
                        help="compare: the model's run folder and the sweep's records")
    args = parser.parse_args(argv)
    try:
        if args.bench == "compare":
            if len(args.folders) != 2:
                raise BenchError("compare needs the model's run folder and the sweep's records")
            compare(*args.folders)
            return 0
        model_bench() if args.bench == "model" else agree_bench()
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
