#!/usr/bin/env python3
"""Loop gain of the booster loops and the dump servo"""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Loops: subcircuit, the device whose gate is the loop's input, that gate's net,
# and a net the device must also touch; the extracted core and the schematic
# name the inner nets differently
LOOPS = (
    ("anode", "core", ("xinput_cg_a", "cg_a"), "anode"),
    ("cathode", "core", ("xinput_cg_c", "cg_c"), "cathode"),
    ("servo", "integrator", ("servo",), "shift"),
)

SCHEMATIC_CELLS = ("bias", "trim_dac", "ota", "integrator")

FIGURES = re.compile(r"^\s*(\w+_(?:pm_deg|ugf_hz|low_gain_db))\s*=\s*(\S+)\s*$")


class LoopError(Exception):
    pass


def subcircuit_span(lines, name):
    starts = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line, re.I)]
    if len(starts) != 1:
        raise LoopError(f"{len(starts)} definitions of subcircuit {name}")
    for k in range(starts[0] + 1, len(lines)):
        if re.match(r"\.ends\b", lines[k], re.I):
            return starts[0], k
    raise LoopError(f"subcircuit {name} has no .ends")


def joined(lines):
    """Fold SPICE continuation lines into their card."""
    cards = []
    for line in lines:
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line.rstrip("\n"))
    return cards


def break_loop(netlist, name, subcircuit, gates, touches):
    """Move the gate of the one device that closes the loop onto a new net,
    and put the probe pair between it and the driving net."""
    lines = joined(netlist.split("\n"))
    start, end = subcircuit_span(lines, subcircuit)
    found = []
    for k in range(start + 1, end):
        words = lines[k].split()
        if len(words) < 6 or words[0][0] not in "XxMm" or not re.search(r"sg13_lv_[np]mos", lines[k]):
            continue
        drain, gate, source = words[1], words[2], words[3]
        if gate in gates and touches in (drain, source):
            found.append(k)
    if len(found) != 1:
        raise LoopError(f"loop {name}: {len(found)} devices in {subcircuit} with a gate on {'/'.join(gates)} "
                        f"and a terminal on {touches}, not one")
    words = lines[found[0]].split()
    driver, loop_input = words[2], f"loop_{name}"
    words[2] = loop_input
    lines[found[0]] = " ".join(words)
    probe = [f"vloop_{name} {loop_input} {driver} dc 0 ac {{vac_{name}}}",
             f"iloop_{name} 0 {loop_input} dc 0 ac {{iac_{name}}}"]
    lines[end:end] = probe
    return "\n".join(lines), driver


def instance_path(subcircuit, driver):
    return {"core": f"xdut.xcore.{driver}", "integrator": f"xdut.xint.{driver}"}[subcircuit]


def deck(header, netlist, drivers):
    names = [loop[0] for loop in LOOPS]
    lines = ["Loop gain of the booster loops and the dump servo",
             f".include {header}", f".include {netlist}",
             f".include {ROOT}/benches/sipm.spice",
             f".include {ROOT}/spice/hesper_trim.spice",
             f".include {ROOT}/benches/common/channel_bench.spice",
             "." + "param " + " ".join(f"vac_{n}=0 iac_{n}=0" for n in names),
             "",
             "* Quiet SiPM; the channel at mid code with the threshold current on and",
             "* the integrator armed, its input steered to the dump node",
             "xsipm anode cathode sipm",
             "", ".control", "alterparam thr = 1"]
    for number, name in enumerate(names):
        lines += [f"alterparam vac_{name} = 1", "reset", "ac dec 20 100 10g", f"alterparam vac_{name} = 0",
                  f"alterparam iac_{name} = 1", "reset", "ac dec 20 100 10g", f"alterparam iac_{name} = 0"]
    for number, name in enumerate(names):
        first, second = f"ac{2 * number + 1}", f"ac{2 * number + 2}"
        node = drivers[name]
        probe = "v." + node.rsplit(".", 1)[0] + f".vloop_{name}"
        lines += [f"setplot {second}",
                  f"let t = 1/(2*(-{first}.i({probe})*v({node}) + {first}.v({node})*i({probe}))"
                  f" - {first}.v({node}) + i({probe})) - 1",
                  "let gain = mag(t)", "let phase = 180/pi*cph(t)",
                  f"meas ac ugf_{name} when gain=1 fall=1",
                  f"meas ac phase_{name} find phase at=ugf_{name}",
                  f"let pm_{name} = 180 + phase_{name}",
                  f'echo "{name}_pm_deg = $&pm_{name}"',
                  f'echo "{name}_ugf_hz = $&ugf_{name}"',
                  f"let low_{name} = db(gain[0])",
                  f'echo "{name}_low_gain_db = $&low_{name}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def figures(text):
    """The loops' phase margins and crossovers, each exactly once and finite."""
    found = {}
    for line in text.split("\n"):
        match = FIGURES.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise LoopError(f"{match[1]} = {match[2]!r} is no number")
        if not math.isfinite(value) or match[1] in found:
            raise LoopError(f"{match[1]} = {match[2]} is not a single finite value")
        found[match[1]] = value
    wanted = [f"{loop[0]}_{kind}" for loop in LOOPS for kind in ("pm_deg", "ugf_hz", "low_gain_db")]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise LoopError(f"no figure for {', '.join(missing)}")
    return found


def worst_booster(found):
    return min(found["anode_pm_deg"], found["cathode_pm_deg"])


def main():
    header, netlist, folder = (os.environ.get(name) for name in
                               ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not header or not netlist or not folder:
        print("loop_gain: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set", file=sys.stderr)
        return 1
    try:
        # The drawn core comes from signoff, the schematic cells from their netlists
        with open(netlist) as handle:
            text = handle.read()
        for cell in SCHEMATIC_CELLS:
            with open(os.path.join(ROOT, "build", "xschem", f"{cell}.spice")) as handle:
                text += "\n" + handle.read()
        drivers = {}
        for name, subcircuit, gates, touches in LOOPS:
            print(f"loop_gain: breaking the {name} loop in {subcircuit}")
            text, driver = break_loop(text, name, subcircuit, gates, touches)
            drivers[name] = instance_path(subcircuit, driver)
        broken = os.path.join(folder, "broken.spice")
        with open(broken, "w") as handle:
            handle.write(text + "\n")
        path = os.path.join(folder, "loops.sp")
        with open(path, "w") as handle:
            handle.write(deck(header, broken, drivers))
        print("loop_gain: running ngspice")
        run = subprocess.run(["ngspice", "-b", "loops.sp"], cwd=folder, capture_output=True, text=True)
        with open(os.path.join(folder, "loops.log"), "w") as handle:
            handle.write(run.stdout + run.stderr)
        if run.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted", run.stdout, re.M):
            raise LoopError(f"ngspice failed, see {folder}/loops.log")
        found = figures(run.stdout)
    except (OSError, LoopError) as error:
        print(f"loop_gain: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"booster_pm_deg = {worst_booster(found):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
