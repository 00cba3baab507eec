#!/usr/bin/env python3
"""Datasheet plots and tables"""

import argparse
import csv
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import channel_figures  # noqa: E402
import model_fit  # noqa: E402
import readme_results  # noqa: E402
import walk_figures  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
WALK_CHARGES_PC = (160, 180, 200, 220, 240)
VOTES = 15
SINGLE_ONSET = 4.5e-6
EVENT_ONSET = 5.5e-6
BASELINE_SPAN = 0.2e-6
COUPLING_F = 100e-9
BIAS_OHM = 10e3
EVENT_PC = 200.0
RATES_PER_S = (1e3, 1e4, 1e5)

PERFORMANCE_BEGIN = ".. performance begin: written by scripts/datasheet.py"
PERFORMANCE_END = ".. performance end"
FIGURES_BEGIN = ".. figures begin: written by scripts/datasheet.py"
FIGURES_END = ".. figures end"

# Where each row's figure comes from
MODEL_ROWS = ("energy_inl", "model_agreement")
LOGIC_ROWS = ("logic_bench", "logic_reset", "flow_violations", "slack_slow", "slack_fast")
SCHEMATIC_ROWS = ("ota_phase_margin",)


class DatasheetError(Exception):
    pass


def printed(text, name):
    """Every value printed as 'name = number' in a log."""
    found = []
    for line in text.split("\n"):
        match = re.match(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                value = float(match[1])
            except ValueError:
                raise DatasheetError(f"{name} = {match[1]!r} is no number")
            if not math.isfinite(value):
                raise DatasheetError(f"{name} = {match[1]} is not finite")
            found.append(value)
    return found


def one_printed(path, name):
    try:
        with open(path) as handle:
            values = printed(handle.read(), name)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    if len(values) != 1:
        raise DatasheetError(f"{path}: {len(values)} values of {name}, not one")
    return values[0]


def recovery_time(times, values, onset, band, baseline_span=BASELINE_SPAN):
    """Time after onset at which values return for good to within band of
    their mean over baseline_span before the onset."""
    if onset - baseline_span < times[0] or onset > times[-1]:
        raise DatasheetError("the record does not hold the baseline and the onset")
    baseline = channel_figures.mean_between(times, values, onset - baseline_span, onset)
    last_out = None
    for when, value in zip(times, values):
        if when >= onset and abs(value - baseline) > band:
            last_out = when
    if last_out is None:
        raise DatasheetError("the pulse never leaves the band")
    if last_out >= times[-1]:
        raise DatasheetError("the record ends before the baseline returns")
    return last_out - onset


def decision_noise(total_v, slow_v, votes=VOTES):
    """Input noise left after a majority vote: the slow part is common to every
    sample, the rest is averaged as a majority of votes samples averages it."""
    if total_v <= 0 or slow_v < 0 or votes < 1:
        raise DatasheetError("noise figures must be positive")
    if slow_v > total_v:
        raise DatasheetError("the slow noise exceeds the total")
    fast_squared = total_v ** 2 - slow_v ** 2
    return math.sqrt(slow_v ** 2 + fast_squared * math.pi / (2 * votes))


def baseline_shift_pe(charge_pc, rate_per_s, ipe_a):
    """Mean shift of the quiet input current that AC coupling leaves at an event
    rate, in photoelectrons: the couplings return each event's charge."""
    if ipe_a <= 0 or rate_per_s < 0 or charge_pc < 0:
        raise DatasheetError("baseline shift needs a positive I_pe")
    return charge_pc * 1e-12 * rate_per_s / ipe_a


def sample_logs(spec, corner):
    """The threshold bench's log of each mismatch sample at a corner, by sample number."""
    folder = os.path.join(spec, "threshold")
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    try:
        names = os.listdir(folder)
    except OSError as error:
        raise DatasheetError(f"cannot read {folder}: {error}")
    samples = sorted((int(m[1]), name) for name in names if (m := pattern.match(name)))
    if not samples:
        raise DatasheetError(f"no threshold samples at {corner}")
    return [os.path.join(folder, name, "run.log") for _, name in samples]


def sample_thresholds(spec, corner):
    """Untrimmed and trimmed threshold of each mismatch sample."""
    return [(one_printed(log, "untrimmed_pe"), one_printed(log, "trimmed_pe"))
            for log in sample_logs(spec, corner)]


def mean_trimmed(found):
    """Mean trimmed threshold of (untrimmed, trimmed) samples, in photoelectrons."""
    if not found:
        raise DatasheetError("no threshold samples to average")
    return sum(trimmed for _, trimmed in found) / len(found)


def integrator_gain(path, event=2):
    """Integrator gain in mV/pC from the channel bench's figures: the fall of
    vint over an event's charge, the pedestal already taken off."""
    charge = one_printed(path, f"event{event}_charge_pc")
    step = one_printed(path, f"event{event}_step_mv")
    if charge <= 0:
        raise DatasheetError(f"{path}: event {event} has no positive charge")
    return -step / charge


def walk_delays(spec, corner):
    path = os.path.join(spec, "walk", corner, "run.log")
    try:
        with open(path) as handle:
            found = walk_figures.delays(handle.read())
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    except walk_figures.BenchError as error:
        raise DatasheetError(f"{path}: {error}")
    return found["trig_delay"]


def model_sweep(spec, corner):
    """The model's vint against charge at a corner, and each point's deviation
    from the least-squares line in % of full scale, as energy_inl takes it."""
    path = os.path.join(spec, "model", corner, "model.log")
    try:
        with open(path) as handle:
            text = handle.read()
        charges = sorted(float(m) for m in re.findall(r"^charge_pc = (\S+) ", text, re.M))
        found = model_fit.model_values(text, charges)
        vint = [found[round(q, 6)][1] for q in charges]
        slope, intercept = model_fit.best_line(charges, vint)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    except model_fit.FitError as error:
        raise DatasheetError(f"{path}: {error}")
    if not charges:
        raise DatasheetError(f"{path}: no charges")
    span = abs(slope) * max(charges)
    return charges, vint, [100.0 * (v - (slope * q + intercept)) / span for q, v in zip(charges, vint)]


def table(path):
    try:
        return channel_figures.read_table(path)
    except channel_figures.BenchError as error:
        raise DatasheetError(str(error))


def performance_table(values_paths, run):
    """Every row at every corner, with the source of its figure. A row run at
    settings of its own gets a column of its own after the corners."""
    rows, units, extra = {}, {}, []
    for path, drawn in values_paths:
        try:
            with open(path, newline="") as handle:
                records = list(csv.DictReader(handle))
        except OSError as error:
            raise DatasheetError(f"cannot read {path}: {error}")
        if not records or set(records[0]) != {"row", "where", "value", "unit", "netlist"}:
            raise DatasheetError(f"{path} is not a signoff values table")
        for record in records:
            corner, column = readme_results.condition_of(record["where"])
            if corner not in CORNERS:
                raise DatasheetError(f"{path}: unknown corner {record['where']!r}")
            if column not in CORNERS and column not in extra:
                extra.append(column)
            try:
                value = float(record["value"])
            except ValueError:
                raise DatasheetError(f"{path}: {record['value']!r} is no number")
            sigma = re.search(r"sigma of (\d+) samples", record["where"])
            entry = rows.setdefault(record["row"], {"source": source_of(record["row"], drawn)})
            entry.setdefault(column, []).append((value, sigma[1] if sigma else None))
            units[record["row"]] = record["unit"]
    columns = list(CORNERS) + sorted(extra)
    lines = [run, "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Unit"] + [f"     - {column}" for column in columns] + ["     - Source"]
    for row, entry in rows.items():
        lines += [f"   * - {row}", f"     - {units[row]}"]
        for column in columns:
            lines.append(f"     - {cell_text(entry.get(column, []))}")
        lines.append(f"     - {entry['source']}")
    return "\n".join(lines)


def source_of(row, drawn):
    if row in MODEL_ROWS:
        return "model"
    if row in LOGIC_ROWS:
        return "logic"
    if drawn:
        return "extracted"
    if row in SCHEMATIC_ROWS:
        return "schematic"
    return "extracted core"


def cell_text(values):
    if not values:
        return ""
    if len(values) == 1 and values[0][1]:
        return f"{values[0][0]:.4g} (sigma, {values[0][1]} samples)"
    if len(values) == 1:
        return f"{values[0][0]:.4g}"
    numbers = [value for value, _ in values]
    return f"{min(numbers):.4g} to {max(numbers):.4g} ({len(numbers)} samples)"


def characteristics(spec, magic_log):
    """Figures of the datasheet that no row holds, each with its run."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Unit"]
    lines += [f"     - {corner}" for corner in CORNERS] + ["     - Run"]

    def add(name, unit, values, run):
        lines.extend([f"   * - {name}", f"     - {unit}"] + [f"     - {v}" for v in values] + [f"     - {run}"])

    vpe = {c: one_printed(os.path.join(spec, "snr", c, "run.log"), "vpe_mv") for c in CORNERS}
    total = {c: one_printed(os.path.join(spec, "snr", c, "run.log"), "noise_uv") for c in CORNERS}
    slow = {c: one_printed(os.path.join(spec, "snr", c, "run.log"), "slow_noise_uv") for c in CORNERS}
    jitter = {c: one_printed(os.path.join(spec, "snr", c, "run.log"), "jitter_ps") for c in CORNERS}
    add("V_pe, one photoelectron at the comparator input", "mV", [f"{vpe[c]:.2f}" for c in CORNERS], "snr")
    add("Jitter of one photoelectron, estimate from .noise over the slope at half its peak", "ps",
        [f"{jitter[c]:.0f}" for c in CORNERS], "snr")
    noise = {c: decision_noise(total[c], slow[c]) / (vpe[c] * 1e3) for c in CORNERS}
    add("Noise at the comparator input below 1 MHz", "uV", [f"{slow[c]:.0f}" for c in CORNERS], "snr")
    add("Decision noise after the 15-sample vote", "photoelectron", [f"{noise[c]:.3f}" for c in CORNERS], "snr")
    trimmed = trimmed_sigmas(os.path.join(spec, "values.csv"))
    add("Trimmed spread with the decision noise, for silicon", "photoelectron",
        [f"{math.hypot(trimmed[c], noise[c]):.3f}" for c in CORNERS], "threshold and snr")

    ipe = {}
    for corner in CORNERS:
        currents = [one_printed(log, "ipe") for log in sample_logs(spec, corner)]
        ipe[corner] = sorted(currents)[len(currents) // 2]
    means = {c: mean_trimmed(sample_thresholds(spec, c)) for c in CORNERS}
    add("Trimmed threshold, mean of the samples", "photoelectron", [f"{means[c]:.3f}" for c in CORNERS],
        "threshold")
    add("I_pe, median of the threshold samples", "uA", [f"{ipe[c] * 1e6:.3f}" for c in CORNERS], "threshold")
    for rate in RATES_PER_S:
        add(f"Baseline shift at {rate:.0f} events/s of {EVENT_PC:.0f} pC", "photoelectron",
            [f"{baseline_shift_pe(EVENT_PC, rate, ipe[c]):.3f}" for c in CORNERS], "threshold, estimate")

    gains = {c: integrator_gain(os.path.join(spec, "channel", c, "post.log")) for c in CORNERS}
    add(f"Fall of vint over the charge of {EVENT_PC:.0f} pC, pedestal taken off", "mV/pC",
        [f"{gains[c]:.2f}" for c in CORNERS], "channel")

    channel = table(os.path.join(spec, "channel", "tt", "channel.txt"))
    times = channel_figures.column(channel, "time")
    load = [c - a for a, c in zip(channel_figures.column(channel, "load_a"),
                                  channel_figures.column(channel, "load_c"))]
    recovery = recovery_time(times, load, EVENT_ONSET, 0.1 * vpe["tt"] * 1e-3)
    add("Recovery after 200 pC to within 0.1 V_pe", "ns", [f"{recovery * 1e9:.0f}", "", "", ""], "channel")
    done = channel_figures.crossings(times, channel_figures.column(channel, "cal_done"), 0.5 * 1.2)
    if not done:
        raise DatasheetError("cal_done never rises in the channel run")
    add("Calibration time from reset release", "us", [f"{(done[0] - 100e-9) * 1e6:.2f}", "", "", ""], "channel")

    blocks = ("core", "bias", "dac", "ota", "integrator", "total")
    for block in blocks:
        add(f"Quiet power, {block}", "mW",
            [f"{one_printed(os.path.join(spec, 'power_blocks', c, 'run.log'), f'{block}_mw'):.3f}"
             for c in CORNERS], "power_blocks")

    width, height = core_size(magic_log)
    add("Core size (input stage, splitter, comparator)", "um",
        [f"{width:.1f} x {height:.1f}", "", "", ""], "make layout")
    return "\n".join(lines)


def trimmed_sigmas(path):
    """Trimmed threshold sigma of each corner from signoff's values table."""
    try:
        with open(path, newline="") as handle:
            records = [r for r in csv.DictReader(handle) if r.get("row") == "threshold_spread"]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    found = {}
    for record in records:
        _, column = readme_results.condition_of(record["where"])
        try:
            found[column] = float(record["value"])
        except ValueError:
            raise DatasheetError(f"{path}: {record['value']!r} is no number")
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise DatasheetError(f"{path}: no trimmed sigma at {', '.join(missing)}")
    return found


def core_size(path):
    try:
        with open(path) as handle:
            sizes = re.findall(r"^core: ([\d.]+) x ([\d.]+) um$", handle.read(), re.M)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    if len(sizes) != 1:
        raise DatasheetError(f"{path}: {len(sizes)} core sizes, not one")
    return float(sizes[0][0]), float(sizes[0][1])


def replace_between(text, begin, end, body):
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise DatasheetError(f"the datasheet lacks one pair of markers {begin!r}")
    head, rest = text.split(begin)
    tail = rest.split(end)[1]
    return f"{head}{begin}\n\n{body}\n\n{end}{tail}"


def plots(spec, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    # Threshold before and after trim
    figure, axes = pyplot.subplots(1, 2, figsize=(7, 3))
    for number, corner in enumerate(CORNERS):
        found = sample_thresholds(spec, corner)
        axes[0].plot([number] * len(found), [u for u, _ in found], "o", markersize=3)
        axes[1].plot([number] * len(found), [t for _, t in found], "o", markersize=3)
    for axis, title in zip(axes, ("untrimmed", "trimmed")):
        axis.set_xticks(range(len(CORNERS)), CORNERS, fontsize=7)
        axis.set_title(title, fontsize=9)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("threshold (photoelectron)")
    axes[1].set_ylim(0, 1)
    save(figure, folder, "threshold_trim.png")

    # Walk against charge
    figure, axis = pyplot.subplots(figsize=(4.5, 3))
    for corner in CORNERS:
        delays = walk_delays(spec, corner)
        axis.plot(WALK_CHARGES_PC, [d * 1e9 for d in delays], "o-", label=corner)
    axis.set_xlabel("charge (pC)")
    axis.set_ylabel("trig delay after onset (ns)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(figure, folder, "walk_charge.png")

    # Input impedance against frequency
    figure, axis = pyplot.subplots(figsize=(4.5, 3))
    for number, corner in enumerate(CORNERS):
        sweep = table(os.path.join(spec, "zin", corner, "zin_sweep.txt"))
        frequency = [f / 1e6 for f in channel_figures.column(sweep, "frequency")]
        colour = f"C{number}"
        axis.semilogx(frequency, channel_figures.column(sweep, "anode_sweep"), "-", color=colour,
                      label=f"anode {corner}")
        axis.semilogx(frequency, channel_figures.column(sweep, "ac3.cathode_sweep"), "--", color=colour,
                      label=f"cathode {corner}")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("|Zin| (ohm)")
    axis.legend(fontsize=6, ncol=2)
    axis.grid(alpha=0.3, which="both")
    save(figure, folder, "zin_frequency.png")

    # Integrator output against charge, from the model at each corner
    figure, axes = pyplot.subplots(1, 2, figsize=(7, 3))
    for corner in CORNERS:
        charges, vint, inl = model_sweep(spec, corner)
        axes[0].plot(charges, vint, "o-", markersize=3, label=corner)
        axes[1].plot(charges, inl, "o-", markersize=3, label=corner)
    axes[0].set_xlabel("charge (pC)")
    axes[0].set_ylabel("vint after the gate (V)")
    axes[1].set_xlabel("charge (pC)")
    axes[1].set_ylabel("deviation from the best line (% of full scale)")
    for axis in axes:
        axis.legend(fontsize=7)
        axis.grid(alpha=0.3)
    save(figure, folder, "vint_charge.png")

    # Load difference for one photoelectron and for 200 pC
    channel = table(os.path.join(spec, "channel", "tt", "channel.txt"))
    times = channel_figures.column(channel, "time")
    load = [c - a for a, c in zip(channel_figures.column(channel, "load_a"),
                                  channel_figures.column(channel, "load_c"))]
    figure, axes = pyplot.subplots(1, 2, figsize=(7, 3))
    for axis, onset, span, title in ((axes[0], SINGLE_ONSET, 150e-9, "one photoelectron"),
                                     (axes[1], EVENT_ONSET, 1.5e-6, "200 pC")):
        window = [k for k, t in enumerate(times) if onset - 20e-9 <= t <= onset + span]
        axis.plot([(times[k] - onset) * 1e9 for k in window], [load[k] * 1e3 for k in window])
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time after onset (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("tim_c - tim_a (mV)")
    save(figure, folder, "load_waveforms.png")
    pyplot.close("all")


def save(figure, folder, name):
    figure.tight_layout()
    path = os.path.join(folder, name)
    figure.savefig(path, dpi=90)
    print(f"datasheet: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="spec folder of signoff run signoff/hesper_trim.toml")
    parser.add_argument("core_spec", help="spec folder of signoff run signoff/core.toml")
    parser.add_argument("--magic-log", default="build/layout/magic.log")
    parser.add_argument("--run", required=True, help="sentence naming the run")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    parser.add_argument("--plots", default="doc")
    args = parser.parse_args(argv)
    try:
        print("datasheet: performance table")
        performance = performance_table([(os.path.join(args.spec, "values.csv"), False),
                                         (os.path.join(args.core_spec, "values.csv"), True)], args.run)
        print("datasheet: characteristics")
        extra = characteristics(args.spec, args.magic_log)
        with open(args.datasheet) as handle:
            text = handle.read()
        text = replace_between(text, PERFORMANCE_BEGIN, PERFORMANCE_END, performance)
        text = replace_between(text, FIGURES_BEGIN, FIGURES_END, extra)
        print("datasheet: plots")
        plots(args.spec, args.plots)
    except (OSError, DatasheetError, channel_figures.BenchError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    with open(args.datasheet, "w") as handle:
        handle.write(text)
    print(f"datasheet: tables written to {args.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
