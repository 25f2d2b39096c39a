#!/usr/bin/env python3

import argparse
import concurrent.futures
import csv
import datetime
import math
import os
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "offset_budget.spice"
TOP = ROOT / "design" / "vouris.spice"
SHIFT = 2e-3                                   # threshold shift of each run, volts
FLOOR = 0.05                                   # smallest sigma listed, pA
INSTANCES = {"device": "xdut", "next cell": "xload"}

# BUDGET GROUPS
# The first device-name prefix that matches sets the group. A device that matches none stops the run,
# so the budget never leaves a block out by accident.
GROUPS = {
    "vouris_gm1": [("xmi", "gm1 input pair and tail"), ("xmt", "gm1 input pair and tail"),
                   ("xms", "gm1 folding sources"), ("xmc", "gm1 cascodes and output sinks"),
                   ("xmk", "gm1 cascodes and output sinks"), ("xmq", "gm1 cascodes and output sinks"),
                   ("xmu", "CMFB1")],
    "vouris_gm2": [("xmr", "CMFB1"), ("xmc", "CMFB2"), ("xm", "gm2 class-AB stage")],
    "vouris_switch": [("xm", "switches")],
    "vouris_switch_lvt": [("xm", "switches")],
    "vouris_bias": [("x", "bias")],
}

# Both halves share every phase signal, so the phase generator's mismatch moves edges of both alike.
LEFT_OUT = {"vouris_phases"}


class BudgetError(Exception):
    pass


# NETLIST

def statements(text):
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        name = None
        for line in statements(Path(path).read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                name = words[1].lower()
                defaults = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
                subcircuits[name] = {"defaults": defaults, "instances": []}
            elif keyword == ".ends":
                name = None
            elif name and keyword.startswith("x"):
                nets = [word.lower() for word in words[1:] if "=" not in word]
                params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                subcircuits[name]["instances"].append((keyword, nets[:-1], nets[-1], params))
    return subcircuits


def resolve(value, scope):
    """A size given as a number or as {name} of a subcircuit parameter."""
    value = value.strip("{}")
    return float(scope.get(value, value))


def devices(subcircuits, cell, path, block=None, scope=None):
    """Every kit transistor under one instance, with its block cell, its nets in that block, and its size."""
    scope = {**subcircuits[cell]["defaults"], **(scope or {})}
    found = []
    for name, nets, model, params in subcircuits[cell]["instances"]:
        here = f"{path}.{name}"
        if model in subcircuits:
            if model in LEFT_OUT:
                continue
            inner = model if cell in ("vouris", "vouris_open") else block
            for device in devices(subcircuits, model, here, inner, params):
                if cell == "vouris_open" and model.startswith("vouris_switch"):
                    device["nets"] = tuple(nets) + device["nets"]
                found.append(device)
        elif model.startswith("sky130_fd_pr__") and "fet" in model:
            found.append({"path": here, "name": name, "block": block or cell, "model": model, "nets": tuple(nets),
                          "w": resolve(params["w"], scope), "l": resolve(params["l"], scope)})
        elif not model.startswith("sky130_fd_pr__"):
            raise BudgetError(f"{here}: no netlist for {model}")
    return found


def group_of(device):
    for prefix, group in GROUPS.get(device["block"], []):
        if device["name"].startswith(prefix):
            return group
    raise BudgetError(f"{device['path']}: no budget group in {device['block']}")


def unit_sets(found):
    """Parallel copies of one device (same block, nets, model and size) shift and count together."""
    sets = {}
    for device in found:
        key = (device["path"].split(".")[1], device["block"], device["nets"], device["model"], device["w"],
               device["l"])
        sets.setdefault(key, []).append(device)
    return list(sets.values())


def label(units):
    names = sorted({unit["path"].split(".", 3)[-1] for unit in units})
    return names[0] if len(names) == 1 else f"{names[0]} (+{len(names) - 1})"


# KIT MISMATCH

def kit_folder():
    root = os.environ.get("PDK_ROOT")
    folder = Path(root or "") / "sky130A" / "libs.tech" / "combined"
    if not root or not folder.is_dir():
        raise BudgetError(f"the sky130A kit is not under PDK_ROOT ({root})")
    return folder


def kit_sigma(model, width, length, cache={}):
    """Threshold sigma of one device: the kit's delvto with its mismatch draw at one, less the same at zero."""
    folder = kit_folder() / "continuous"
    if "constants" not in cache:
        constants = {}
        for line in statements((folder / "models_global.spice").read_text()):
            constants.update(re.findall(r"(sw_mm_vth0_\w+)\s*=\s*([-+0-9.eE]+)", line))
        cache["constants"] = constants
        cache["models"] = (folder / "models_fet.spice").read_text()
    start = re.search(rf"^\.subckt\s+{model}\s", cache["models"], re.M)
    if not start:
        raise BudgetError(f"{model}: not in the kit's models_fet.spice")
    body = " ".join(statements(cache["models"][start.start():cache["models"].index(".model", start.end())]))
    params = dict(re.findall(r"(\w+)\s*=\s*\{([^}]*)\}", body))
    if "delvto" not in params:
        raise BudgetError(f"{model}: no delvto expression in the kit")

    def delvto(draw):
        expression = re.sub(r"\bswx_vth\b", f"({params.get('swx_vth', '0')})", params["delvto"])
        expression = expression.replace("AGAUSS(0,1.0,1)", str(draw))
        values = {"l": length, "w": width, "mult": 1, "mismatch_factor": 1, "MC_MM_SWITCH": 1}

        def value(match):
            name = match.group(0)
            if name in values or name == "sqrt":
                return name
            if name in cache["constants"]:
                return f"({cache['constants'][name]})"
            if name.startswith("sw_"):
                return "0"
            raise BudgetError(f"{model}: unknown name {name} in delvto")
        return eval(re.sub(r"[A-Za-z_]\w*", value, expression), {"sqrt": math.sqrt}, values)

    return delvto(1) - delvto(0)


# RUNS

def instance_path(path, model):
    return f"@m{path}.m{model}[delvto]"


def control(shifts):
    lines = [".control"]
    for index, (cell, units) in enumerate(shifts):
        for sign, tag in ((1, "shifted"), (-1, "restored")):
            for number, unit in enumerate(units):
                parameter = instance_path(unit["path"], unit["model"])
                lines.append(f"let {tag}_{number} = {parameter} {'+' if sign > 0 else '-'} {SHIFT}")
                lines.append(f"alter {parameter} = $&{tag}_{number}")
            if sign > 0:
                lines += ["tran 0.2u 550u uic",
                          "meas tran zero_p find i(vm_p) at=549.5u",
                          "meas tran zero_n find i(vm_n) at=549.5u",
                          "let held = (zero_p-zero_n)*1e12",
                          f"echo \"shift {index} held_pa = $&held\"",
                          "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def schematics(config):
    """Every cell's schematic, drawn cells included, because the budget runs on the schematic."""
    pattern = config["library"]["schematic"]
    paths = [ROOT / pattern.format(cell=cell) for cell in config["library"].get("cells", [])]
    for cell in config.get("cell", []):
        paths.append(ROOT / cell.get("schematic", pattern.format(cell=cell["name"])))
    return paths


def header(config, corner):
    lines = [f".lib \"{kit_folder() / 'sky130.lib.spice'}\" {corner['process']}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    options = config.get("spice", {}).get("options")
    if options:
        lines.append(f".option {options}")
    lines += [f".include {path}" for path in schematics(config)]
    return lines


def run_session(folder, config, corner, shifts):
    folder.mkdir(parents=True, exist_ok=True)
    deck = DECK.read_text().splitlines()
    text = "\n".join([deck[0]] + header(config, corner) + deck[1:])
    text = re.sub(r"^\.end\s*$", "", text, flags=re.M)
    (folder / "run.sp").write_text(text + "\n" + control(shifts))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / "run.log").read_text()
    nominal = re.search(r"^nominal held_pa = (\S+)", output, re.M)
    coupling = re.search(r"^nominal coupling_pa_per_mv = (\S+)", output, re.M)
    held = {int(index): float(value) for index, value in re.findall(r"^shift (\d+) held_pa = (\S+)", output, re.M)}
    if result.returncode or not nominal or not coupling or len(held) != len(shifts):
        raise BudgetError(f"{folder}: ngspice exit {result.returncode}, {len(held)} of {len(shifts)} shifts read")
    return float(nominal.group(1)), float(coupling.group(1)), held


def sampled(folder):
    """Offset and coupling of each mismatch sample of a signoff run of the offset testbench."""
    figures = []
    for log in sorted(Path(folder).glob("spec/offset/*_sample_*/run.log")):
        text = log.read_text()
        values = [re.search(rf"^{name} = (\S+)", text, re.M) for name in ("offset_pa", "coupling_pa_per_mv")]
        if None in values:
            raise BudgetError(f"{log}: no offset or coupling figure")
        figures.append(tuple(float(value.group(1)) for value in values))
    if not figures:
        raise BudgetError(f"{folder}: no offset samples")
    return figures


# BUDGET

def main():
    parser = argparse.ArgumentParser(description="Held offset budget of Vouris by device group")
    parser.add_argument("--config", default="signoff/vouris.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/offset_budget")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--samples", help="a signoff sim output folder of the offset testbench, to compare with")
    args = parser.parse_args()

    os.chdir(ROOT)
    with open(args.config, "rb") as handle:
        config = tomllib.load(handle)
    with open(config["include"], "rb") as handle:
        limits = tomllib.load(handle)
    corner = next((entry for entry in limits["corner"] if entry["name"] == args.corner), None)
    if not corner:
        raise BudgetError(f"no corner {args.corner} in {config['include']}")

    subcircuits = read_subcircuits(schematics(config) + [TOP])
    shifts = []
    for where, instance in INSTANCES.items():
        for units in unit_sets(devices(subcircuits, "vouris", "." + instance)):
            shifts.append((where, units))

    sessions = [shifts[index::args.jobs] for index in range(args.jobs)]
    out = ROOT / args.out
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda item: run_session(out / f"session_{item[0]}", config, corner, item[1]),
                                enumerate(sessions)))
    nominals = {round(nominal, 3) for nominal, _, _ in results}
    if len(nominals) != 1:
        raise BudgetError(f"the sessions disagree on the nominal held current: {sorted(nominals)} pA")
    nominal, coupling, _ = results[0]

    rows = []
    for number, session in enumerate(sessions):
        for index, (where, units) in enumerate(session):
            unit = units[0]
            sigma = kit_sigma(unit["model"], unit["w"], unit["l"])
            slope = (results[number][2][index] - nominal) / (SHIFT * 1e3)
            rows.append({"where": where, "group": group_of(unit), "devices": label(units), "count": len(units),
                         "model": unit["model"].replace("sky130_fd_pr__", ""), "w": unit["w"], "l": unit["l"],
                         "sigma_mv": sigma * 1e3, "slope": slope,
                         "held_pa": abs(slope) * sigma * 1e3 / math.sqrt(len(units))})

    with open(out / "budget.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    order = list(dict.fromkeys(group for prefixes in GROUPS.values() for _, group in prefixes))
    totals = {group: math.sqrt(sum(row["held_pa"] ** 2 for row in rows if row["group"] == group)) for group in order}
    total = math.sqrt(sum(value ** 2 for value in totals.values()))

    shown = [row for row in rows if row["held_pa"] >= FLOOR]
    print(f"# Offset budget, {args.corner}, schematic, {datetime.date.today().isoformat()}")
    print(f"nominal held current {nominal:.2f} pA, coupling {coupling:.2f} pA/mV, threshold shift {SHIFT * 1e3:g} mV")
    print()
    print("| Cell | Group | Devices | Units | Device | W/L (um) | Sigma Vt (mV) | Sensitivity, all units (pA/mV) | Sigma held (pA) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in sorted(shown, key=lambda row: (order.index(row["group"]), -row["held_pa"])):
        print(f"| {row['where']} | {row['group']} | {row['devices']} | {row['count']} | {row['model']} | "
              f"{row['w']:g}/{row['l']:g} | {row['sigma_mv']:.2f} | {row['slope']:+.2f} | {row['held_pa']:.2f} |")
    print(f"\n{len(rows) - len(shown)} more unit sets below {FLOOR} pA each are in {out / 'budget.csv'}.")
    print()
    print("| Group | Sigma held (pA) | Input-referred (mV) | Share of variance |")
    print("|---|---|---|---|")
    for group in sorted(order, key=lambda group: -totals[group]):
        print(f"| {group} | {totals[group]:.1f} | {totals[group] / coupling:.2f} | "
              f"{100 * totals[group] ** 2 / total ** 2:.0f} % |")
    print(f"| root-sum-square | {total:.1f} | {total / coupling:.2f} | |")

    if args.samples:
        figures = sampled(args.samples)
        offsets = [offset for offset, _ in figures]
        rms = math.sqrt(sum(offset ** 2 for offset in offsets) / len(offsets))
        robust = statistics.median(offsets) / 0.6745
        print()
        print(f"{len(offsets)} mismatch samples: rms {rms:.1f} pA, median over 0.6745 {robust:.1f} pA, "
              f"worst {max(offsets):.1f} pA, "
              f"coupling {min(c for _, c in figures):.1f} to {max(c for _, c in figures):.1f} pA/mV "
              f"(median {statistics.median(c for _, c in figures):.1f})")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BudgetError as error:
        print(f"offset_budget: {error}", file=sys.stderr)
        sys.exit(1)
