#!/usr/bin/env python3
"""Model bench: block runs on transistors, the model's parameters, and its figures"""

import concurrent.futures
import os
import resource
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_fit  # noqa: E402

CROSSING_CHARGES_PC = [10, 40, 100, 160, 200, 250]
ENERGY_CHARGES_PC = [[0, 10, 25, 40, 60, 80], [100, 130, 160, 200, 220, 250]]
GATE_DELAY_NS = 2.0
GATE_NS = 320.0
TRANSFER_BAND_HZ = (1e5, 3e8)
RAMP_RATES = [150, 500, 1500, 5000]
MODEL_SOURCES = ["model/hesper_trim_model.sv", "model/model_bench.sv"]


class RunError(Exception):
    pass


def compose(template, root, header, netlist, settings):
    """Deck text: the template's title, the corner and cells, the body with
    root-relative includes made absolute, and settings opening .control"""
    lines = template.split("\n")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            line = f".include {os.path.join(root, words[1])}"
        out.append(line)
        if line.strip().lower() == ".control":
            out.append("set num_threads=1")
            for name, value in settings.items():
                out.append(f"set {name} = {value}")
    return "\n".join(out) + "\n.end\n"


def run_deck(template_name, root, workdir, settings, name=None):
    name = name or template_name
    with open(os.path.join(root, "benches", "model", f"{template_name}.spice")) as handle:
        template = handle.read()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    deck = os.path.join(workdir, f"{name}.sp")
    log = os.path.join(workdir, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(compose(template, root, header, netlist, settings))
    print(f"model: running {name}", flush=True)
    wall = time.time()
    # Keep ngspice's notes apart from its printed figures: stdout is buffered
    # and stderr is not, so a note can land inside a figure's line.
    with open(log, "w") as handle, open(os.path.join(workdir, f"{name}.err"), "w") as notes:
        result = subprocess.run(["ngspice", "-b", deck], cwd=workdir, stdout=handle, stderr=notes)
    used = time.time() - wall
    with open(log) as handle:
        text = handle.read()
    print(f"model: {name} took {used:.0f} s", flush=True)
    if result.returncode != 0:
        raise RunError(f"ngspice stopped on {name} with exit code {result.returncode}, see {log}")
    return text


def run_model(root, workdir, params, charges):
    """Compile and run the model's charge sweep in Icarus"""
    program = os.path.join(workdir, "model_bench.vvp")
    sources = [os.path.join(root, path) for path in MODEL_SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-o", program] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"iverilog failed: {result.stderr.strip()}")
    print("model: running the model", flush=True)
    arguments = [f"+model_params={params}", "+charges=" + ",".join(str(q) for q in charges),
                 f"+gate_delay_ns={GATE_DELAY_NS}"]
    result = subprocess.run(["vvp", "-n", program] + arguments, capture_output=True, text=True)
    with open(os.path.join(workdir, "model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RunError(f"the model run failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return result.stdout


def simulate(root, workdir, supply):
    """Block runs at this corner, the search first and then five side by side, parsed"""
    # Start-up search on operating points
    code = int(model_fit.single(run_deck("trim", root, workdir, {}), "code"))

    # DAC, front end, comparator, crossing times and the energy transfer at the
    # trimmed code. The five runs depend only on the code, so they run side by
    # side: the bench ends sooner where it is the last of a sign-off, as under
    # a planted fault.
    # The ramps run writes its waveforms for the fit and prints nothing it needs
    charges = " ".join(f"{q}p" for q in CROSSING_CHARGES_PC)
    jobs = {"timing": ("timing", {"code": code}),
            "ramps": ("ramps", {"code": code}),
            "crossing": ("crossing", {"code": code, "charges": f"( {charges} )"})}
    for part, group in enumerate(ENERGY_CHARGES_PC):
        charges = " ".join(f"{q}p" for q in group)
        settings = {"code": code, "supply": supply, "gate_delay": f"{GATE_DELAY_NS}n",
                    "gate_length": f"{GATE_NS}n", "charges": f"( {charges} )"}
        jobs[f"energy{part + 1}"] = ("energy", settings)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        running = {name: pool.submit(run_deck, template, root, workdir, settings, name)
                   for name, (template, settings) in jobs.items()}
        texts = {name: future.result() for name, future in running.items()}
    timing = model_fit.timing_values(texts["timing"])
    if timing["code"] != code:
        raise RunError(f"the timing run took code {timing['code']}, the search gave {code}")
    crossings = model_fit.crossing_values(texts["crossing"], CROSSING_CHARGES_PC)
    energy = {}
    for part, group in enumerate(ENERGY_CHARGES_PC):
        energy.update(model_fit.energy_values(texts[f"energy{part + 1}"], group))

    # OTA at the full-scale level of vint
    bottom = energy[max(energy)][1]
    ota = model_fit.ota_values(run_deck("ota", root, workdir, {"bottom": f"{bottom:.4f}"}))
    return timing, crossings, energy, ota


def fit(workdir, corner, timing, energy, ota):
    """Model parameters from the runs, written to model.params"""
    ramps = [model_fit.read_waveform(os.path.join(workdir, f"ramp{rate}")) for rate in RAMP_RATES]
    pole, area, exponent, delay, residual = model_fit.fit_comparator(ramps, timing["trip_thr1"])
    hysteresis = model_fit.hysteresis_step(model_fit.read_waveform(os.path.join(workdir, "hysteresis")))
    print(f"model: comparator pole {pole * 1e12:.0f} ps, area {area * 1e9:.4g} V^{exponent:.3f} ns, "
          f"delay {delay * 1e12:.1f} ps, "
          f"rms {residual * 1e12:.1f} ps over {len(ramps)} ramps")
    points = model_fit.read_transfer(os.path.join(workdir, "transfer"))
    band = [p for p in points if TRANSFER_BAND_HZ[0] <= p[0] <= TRANSFER_BAND_HZ[1]]
    transfer = model_fit.fit_transfer(band)
    print(f"model: transfer fit rms log error {transfer['rms_log_error']:.4f}")
    values = model_fit.parameters(timing, transfer, (pole, area, exponent, delay, hysteresis), energy, ota, GATE_NS)
    params = os.path.join(workdir, "model.params")
    model_fit.write_parameters(params, values, f"Model parameters at {corner}, fitted by model/model_run.py")
    return params


def compare(root, workdir, params, timing, crossings, ota):
    """Run the model over the energy charges, which hold the crossing charges
    too, and print the figures"""
    charges = sorted(q for group in ENERGY_CHARGES_PC for q in group if q > 0)
    text = run_model(root, workdir, params, charges)
    found = model_fit.model_values(text, charges)
    model_code = model_fit.single(text, "code")

    inl = model_fit.inl_percent(charges, [found[q][1] for q in charges])
    model_crossing = {q: found[float(q)][0] * 1e3 for q in CROSSING_CHARGES_PC}
    transistor_crossing = {q: crossings[q] * 1e12 for q in CROSSING_CHARGES_PC}
    worst_charge, worst = model_fit.worst_difference(model_crossing, transistor_crossing)
    for q in CROSSING_CHARGES_PC:
        print(f"crossing at {q} pC: model {model_crossing[q]:.1f} ps, transistors {transistor_crossing[q]:.1f} ps")
    print(f"model: trimmed code {timing['code']} on transistors, {model_code:.0f} in the model")
    print(f"model: worst crossing difference at {worst_charge} pC")
    print(f"energy_inl_pct = {inl:.4g}")
    print(f"crossing_error_ps = {worst:.4g}")
    print(f"ota_gain_bottom_db = {ota['ota_gain']:.4g}")
    print(f"ota_bottom_v = {ota['ota_out']:.4g}")
    print(f"transistor_code = {timing['code']}")
    print(f"model_code = {model_code:.0f}")


def main():
    try:
        workdir = os.environ["SIGNOFF_DIR"]
        corner = os.environ["SIGNOFF_CORNER"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: environment incomplete: {error}", file=sys.stderr)
        return 1
    root = os.getcwd()
    try:
        timing, crossings, energy, ota = simulate(root, workdir, supply)
        params = fit(workdir, corner, timing, energy, ota)
        compare(root, workdir, params, timing, crossings, ota)
    except (RunError, model_fit.FitError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"model: {(children.ru_utime + children.ru_stime) / 60:.1f} CPU minutes in ngspice, Icarus and vvp, "
          f"{(own.ru_utime + own.ru_stime) / 60:.1f} in the fit")
    return 0


if __name__ == "__main__":
    sys.exit(main())
