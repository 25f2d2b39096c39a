#!/usr/bin/env python3
import csv
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
OUTPUT = ROOT / "sizing/gate_delay.csv"

CORNERS = {
    "tt": dict(process="tt", vdd=1.6, temp=27, passive="nom"),
    "slow_cold": dict(process="ss", vdd=1.4, temp=0, passive="high"),
    "fast_hot": dict(process="ff", vdd=1.8, temp=70, passive="low"),
}


def fet(name, kind, drain, gate, source, length):
    bulk = "vss" if kind == "n" else "vdd"
    return (f"XM{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind}fet_01v8 "
            f"w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42")


def inverter(name, out, inp, nlength=0.15, plength=0.25):
    return [fet(name + "n", "n", out, inp, "vss", nlength), fet(name + "p", "p", out, inp, "vdd", plength)]


def fanout(name, node, count):
    """Inverter inputs hanging on a node, as the design's gates load it."""
    return [line for index in range(count) for line in inverter(f"{name}{index}", f"{name}{index}out", node)]


def switch_output(name, node, gate_pin, count_short, count_long):
    """A switch control net: the wire estimate and the switch gates."""
    lines = [f"cwire{name} {node} 0 5f"]
    for index in range(count_short + count_long):
        length = 0.15 if index < count_short else 0.5
        pins = f"{node} rest{name}" if gate_pin == "on" else f"rest{name} {node}"
        lines.append(f"xsw{name}{index} cm cm {pins} vdd vss vouris_switch length={length}")
    lines.append(f"vrest{name} rest{name} 0 {{{'vdd' if gate_pin == 'on' else '0'}}}")
    return lines


# STAGES
# Each stage is its devices, the input it sees and the net it drives, with loads as in vouris_phases.
def stage_input_inverter():
    devices = inverter("in", "out", "inp", 0.5, 0.5)
    load = fanout("f", "out", 6)
    return devices, load, "clock"


def stage_clock_inverter():
    return inverter("hb", "out", "inp"), fanout("f", "out", 2), "step"


def stage_output_driver():
    devices = [fet("pc", "p", "up", "vss", "vdd", 0.25), fet("pt", "p", "out", "inp", "up", 0.25),
               fet("nc", "n", "dn", "vdd", "vss", 0.15), fet("nt", "n", "out", "inp", "dn", 0.15)]
    load = switch_output("s2", "out", "on", 2, 2) + fanout("f", "out", 1)
    return devices, load, "step"


def stage_partner_inverter():
    return inverter("pa", "out", "inp"), switch_output("s2b", "out", "onb", 2, 2) + fanout("f", "out", 1), "step"


def stage_delay_path():
    # From the delay driver's input through the resistor to the next output: one gap, partner left out.
    devices = [fet("dpc", "p", "dup", "vss", "vdd", 0.25), fet("dpt", "p", "drive", "inp", "dup", 0.25),
               fet("dnc", "n", "ddn", "vdd", "vss", 0.15), fet("dnt", "n", "drive", "inp", "ddn", 0.15),
               "XRD drive delay vss sky130_fd_pr__res_xhigh_po_0p35 l=520",
               fet("opc", "p", "oup", "vss", "vdd", 0.25), fet("opt", "p", "out", "delay", "oup", 0.25),
               fet("onc", "n", "odn", "vdd", "vss", 0.15), fet("ont", "n", "out", "delay", "odn", 0.15)]
    devices.append(fet("other", "n", "cm", "delay", "vss", 0.15))
    load = switch_output("s4", "out", "on", 1, 0) + fanout("f", "out", 2)
    return devices, load, "step"


STAGES = {
    "input_inverter": stage_input_inverter,
    "clock_inverter": stage_clock_inverter,
    "output_driver": stage_output_driver,
    "partner_inverter": stage_partner_inverter,
    "delay_path": stage_delay_path,
}


def models(corner):
    """The kit's corner section with its passive corner swapped in, as signoff builds it."""
    text = (KIT / "sky130.lib.spice").read_text()
    section = re.search(rf"^\.lib {corner['process']}[ \t]*$(.*?)^\.endl", text, re.S | re.M)[1]
    lines = []
    for line in section.split("\n"):
        if line.startswith(".include "):
            lines.append(f".include {KIT / line.split()[1].strip(chr(34))}")
        elif line.startswith(".param"):
            lines.append(line)
    body = "\n".join(lines)
    passive = corner["passive"]
    if passive != "nom":
        body = body.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
        body = body.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}")
    return body


def deck(corner, devices, load, drive, measure):
    vdd = corner["vdd"]
    if drive == "clock":
        source = [f"vclk clkin 0 pulse(0 {vdd} 20n 20n 20n 480n 1u)", "rclk clkin inp 1k"]
    else:
        source = [f"vin inp 0 pulse(0 {vdd} 20n 1n 1n 480n 1u)"]
    return "\n".join([
        "* stage delay",
        models(corner),
        ".option scale=1e-6 reltol=1e-5",
        f".temp {corner['temp']}",
        f".param vdd={vdd}",
        f".include {ROOT / 'design/vouris_switch.spice'}",
        "vsup vdd 0 {vdd}",
        "vgnd vss 0 0",
        "vcm cm 0 0.6",
        *source, *devices, *load,
        ".control",
        "set num_threads=1",
        *measure,
        ".endc",
        ".end",
    ])


def simulate(text, folder):
    path = Path(folder) / "stage.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=120)
    values = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.M))
    return {name: float(value) for name, value in values.items() if re.fullmatch(r"-?[\d.]+(e[-+]\d+)?", value, re.I)}


def delays(corner, devices, load, drive, folder):
    half = corner["vdd"] / 2
    measure = [
        "tran 0.05n 1u",
        "let tin1 = -1",
        "let tin2 = -1",
        "let tr = -1",
        "let tf = -1",
        f"meas tran tin1 when v(inp)={half} rise=1",
        f"meas tran tin2 when v(inp)={half} fall=1",
        f"meas tran tr when v(out)={half} rise=1",
        f"meas tran tf when v(out)={half} fall=1",
        # An inverting stage rises on the falling input, a non-inverting one on the rising input.
        # A slow input edge can give an inverting stage a negative delay.
        "if tr gt tf",
        "  let rise = (tr - tin2) * 1e9",
        "  let fall = (tf - tin1) * 1e9",
        "else",
        "  let rise = (tr - tin1) * 1e9",
        "  let fall = (tf - tin2) * 1e9",
        "end",
        "let found = (tin1 gt 0) and (tin2 gt 0) and (tr gt 0) and (tf gt 0)",
        "print rise fall found",
    ]
    found = simulate(deck(corner, devices, load, drive, measure), folder)
    if found.get("found") != 1:
        sys.exit(f"gate_delay: a crossing was not found at {corner}")
    return found["rise"], found["fall"]


def load_capacitance(corner, load, folder):
    """Charge that a 0 to vdd ramp puts on the load, over vdd."""
    vdd = corner["vdd"]
    measure = [
        "tran 0.05n 200n",
        "meas tran charge integ vramp#branch from=10n to=200n",
        f"let load_ff = -charge / {vdd} * 1e15",
        "print load_ff",
    ]
    ramp = [f"vramp out 0 pwl(0 0 20n 0 40n {vdd})"]
    found = simulate(deck(corner, ramp, load, "step", measure), folder)
    if "load_ff" not in found:
        sys.exit(f"gate_delay: the load charge was not measured at {corner}")
    return found["load_ff"]


def main():
    rows = []
    with tempfile.TemporaryDirectory() as folder:
        for stage, build in STAGES.items():
            for name, corner in CORNERS.items():
                devices, load, drive = build()
                rise, fall = delays(corner, devices, load, drive, folder)
                rows.append([stage, name, f"{rise:.2f}", f"{fall:.2f}", f"{load_capacitance(corner, load, folder):.1f}"])
    with OUTPUT.open("w", newline="") as handle:
        handle.write("# generated by sizing/gate_delay.py\n")
        writer = csv.writer(handle)
        writer.writerow(["stage", "corner", "rise_ns", "fall_ns", "load_ff"])
        writer.writerows(rows)


if __name__ == "__main__":
    main()
