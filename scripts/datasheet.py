"""Generates doc/datasheet.rst, doc/linearity.png, doc/spectrum.png and doc/calibration_range.png from a sign-off run."""

import argparse
import csv
import datetime
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]
import plot_calibration_range  # noqa: E402
from rhinocal import calibration_range, merit  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")

# benches whose decks hold the whole converter, so the extracted comparator and array are in them
CONVERTER_BENCHES = {"ramp", "sleep", "wake", "sampling", "settle"}
COMPARATOR_BENCHES = {"comparator_noise", "comparator_offset"}
SAMPLE_RATE_HZ = 1e6
MODEL_BENCHES = {"model"}
LOGIC_BENCHES = {"logic", "reset"}
FLOW_BENCHES = {"flow"}


class DatasheetError(Exception):
    pass


def printed_figures(path):
    """name = number lines of a run's log."""
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        found = FIGURE.match(line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


def read_values(path):
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise DatasheetError(f"{path}: not a values.csv of signoff")
    return rows


def read_table(path):
    """Rows of spec/table.md as dictionaries keyed by its header."""
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise DatasheetError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    return [dict(zip(header, (cell.strip() for cell in line.strip("|").split("|")))) for line in lines[2:]]


def view(bench):
    if bench == "agreement":
        return "transistors and model, extracted comparator and array"
    if bench in MODEL_BENCHES:
        return "model, extracted comparator and array, mismatch"
    if bench in LOGIC_BENCHES:
        return "logic (Icarus)"
    if bench in FLOW_BENCHES:
        return "controller layout (OpenROAD)"
    if bench in CONVERTER_BENCHES:
        return "transistors, extracted comparator and array"
    if bench in COMPARATOR_BENCHES:
        return "extracted comparator"
    if bench == "array":
        return "extracted array"
    return "schematic"


def merit_lines(power, sndr_values):
    """The Walden and Schreier figures of merit from the typical power row and the worst SNDR of the model."""
    if power is None or not sndr_values:
        raise DatasheetError("no power at tt or no sndr value for the figures of merit")
    power_w = float(power["value"]) * 1e-6
    worst = min(sndr_values, key=lambda row: float(row["value"]))
    sndr, where = float(worst["value"]), worst["where"]
    walden = merit.walden_j(power_w, sndr, SAMPLE_RATE_HZ)
    schreier = merit.schreier_db(power_w, sndr, SAMPLE_RATE_HZ)
    return [f"Figures of merit at 1 MS/s from that power (transistors, extracted comparator and array, tt) and "
            f"the worst SNDR after calibration of the model, {sndr:.2f} dB ({where}; model on block runs of the "
            f"extracted comparator and array): Walden P / (2^ENOB f_s) = {walden * 1e15:.1f} fJ per conversion "
            f"step, with ENOB = {merit.enob(sndr):.2f} bits; Schreier SNDR + 10 log10(f_s / 2P) = "
            f"{schreier:.1f} dB.", ""]


def row_benches(config_text):
    """Row name to bench name, from the [[spec]] blocks of the configuration and its includes."""
    benches = {}
    for name, figure in re.findall(r'name = "([^"]+)"\s*\nfigure = "([^".]+)\.', config_text):
        benches[name] = figure
    return benches


def configuration_text(config):
    text = Path(config).read_text()
    included = re.search(r"^include = (.+)$", text, re.MULTILINE)
    if included:
        for name in re.findall(r'"([^"]+)"', included.group(1)):
            text += "\n" + (ROOT / name).read_text()
    return text


def sample_runs(bench_folder):
    """Printed figures of each run folder of a command bench, by folder name."""
    runs = {}
    for folder in sorted(Path(bench_folder).iterdir()):
        logs = [folder / name for name in ("command.log", "run.log", "post.log") if (folder / name).exists()]
        if logs:
            runs[folder.name] = {key: value for log in logs for key, value in printed_figures(log).items()}
    if not runs:
        raise DatasheetError(f"{bench_folder}: no runs")
    return runs


def read_curve(path):
    data = np.loadtxt(path, comments="#", ndmin=2)
    if data.shape[0] < 16:
        raise DatasheetError(f"{path}: too short")
    return data


def plot_linearity(curves, label, out):
    before, after = read_curve(curves / "linearity_before.txt"), read_curve(curves / "linearity_after.txt")
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    for data, name, colour in ((before, "before calibration", "tab:grey"), (after, "after calibration", "tab:blue")):
        axes[0].plot(data[:, 0], data[:, 1], lw=0.6, color=colour, label=name)
        axes[1].plot(data[:, 0], data[:, 2], lw=0.8, color=colour, label=name)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].legend(fontsize=7, loc="upper right")
    axes[0].set_title(label, fontsize=8)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def plot_spectrum(curves, label, out):
    data = read_curve(curves / "spectrum.txt")
    figure, axis = plt.subplots(figsize=(6.4, 3.0))
    axis.plot(data[1:, 0] / 1e3, data[1:, 2], lw=0.5, color="tab:grey", label="before calibration")
    axis.plot(data[1:, 0] / 1e3, data[1:, 1], lw=0.6, color="tab:blue", label="after calibration")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-130, 5)
    axis.legend(fontsize=7, loc="upper right")
    axis.set_title(label, fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def table(header, rows):
    """A reST list-table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines) + "\n"


def worst(values, larger_is_worse=True):
    return max(values) if larger_is_worse else min(values)


def model_summary(runs):
    """Worst figures of the model over the samples of each corner."""
    corners = {}
    for name, figures in runs.items():
        corners.setdefault(name.split("_")[0], []).append(figures)
    rows = []
    keys = (("dnl_before_lsb", "dnl_lsb", True), ("inl_before_lsb", "inl_lsb", True),
            ("missing_codes_before", "missing_codes", True), ("sndr_before_db", "sndr_db", False))
    for corner in ("tt", "ss", "ff"):
        if corner not in corners:
            raise DatasheetError(f"no model run at {corner}")
        cells = [corner, str(len(corners[corner]))]
        for before, after, larger in keys:
            for key in (before, after):
                values = [figures[key] for figures in corners[corner] if key in figures]
                if len(values) != len(corners[corner]):
                    raise DatasheetError(f"{key} missing in a model run at {corner}")
                cells.append(f"{worst(values, larger):.3g}")
        rows.append(cells)
    return rows


def range_rows(rows, limits):
    """Rows of the calibration range table for the sheet, in the order of the run's table."""
    cells = []
    for row in rows:
        size = f"{row['size_units']:g} rms" if row["kind"] == "random" else f"{row['size_units']:g} end to end"
        cells.append([row["kind"], size, f"{row['largest_element_units']:.2f}",
                      f"{row['weight_min']:.0f} to {row['weight_max']:.0f}",
                      f"{row['dnl_before_lsb']:.3f}", f"{row['dnl_after_lsb']:.3f}",
                      f"{row['inl_before_lsb']:.3f}", f"{row['inl_after_lsb']:.3f}",
                      f"{row['missing_before']:.0f}", f"{row['missing_after']:.0f}",
                      f"{row['sndr_before_db']:.1f}", f"{row['sndr_after_db']:.1f}",
                      "met" if calibration_range.meets(row, limits) else "missed"])
    return cells


def worst_range(runs):
    """Smallest calibration_range_units over the model runs; every run must have printed it."""
    lacking = [name for name, figures in runs.items() if "calibration_range_units" not in figures]
    if lacking:
        raise DatasheetError(f"calibration_range_units missing in model run {', '.join(lacking)}")
    return min(figures["calibration_range_units"] for figures in runs.values())


def reach(units):
    return f"up to {units:g} unit rms" if units else "at no size of the random errors"


def calibration_range_section(signoff, out, run_name):
    """The sheet's calibration range section, with its plot from the model run at tt."""
    path, reached = plot_calibration_range.make(signoff, out / "calibration_range.png")
    limits = calibration_range.row_limits()
    runs = sample_runs(path.parent.parent)
    text = ["Calibration range", "-----------------", "",
            "Every run of the model bench also calibrates its blocks with errors added to the elements T1 to T31 "
            "(rhinocal/calibration_range.py). An error is counted in units of its own side, the binary "
            "sub-array's capacitance over 31. The random cases scale one fixed draw for each side, and the "
            "gradient runs from -0.75 unit on T1 to +0.75 unit on T31 on both sides, along the switching order. "
            "The largest element is the largest element step in binary units of both sides. The calibration "
            "reads an element to about a quarter unit and rounds it to a whole weight, so an element near a "
            "half-unit step can leave a step of more than half an LSB, and an element that stores 33 leaves a "
            "code missing.", "",
            f"Run {path.parent.name} of the model bench in the {run_name}:", "",
            table(["Case", "Error (units)", "Largest element", "Stored weights", "DNL before", "DNL after",
                   "INL before", "INL after", "Missing before", "Missing after", "SNDR before (dB)",
                   "SNDR after (dB)", "dnl, missing_codes, sndr after"],
                  range_rows(calibration_range.read_table(path), limits)),
            f"After calibration the dnl, missing_codes and sndr rows are met {reach(reached)} in this run, and "
            f"{reach(worst_range(runs))} in the worst of the {len(runs)} runs of the model bench.", "",
            ".. figure:: calibration_range.png", "",
            f"   SNDR and peak DNL before and after calibration against the element error (model, run "
            f"{path.parent.name}, {run_name}).", ""]
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default="build/signoff/rhinocal")
    parser.add_argument("--cdac", default="build/signoff/cdac")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    signoff, cdac, out = ROOT / arguments.signoff, ROOT / arguments.cdac, ROOT / arguments.out

    report = signoff / "report.json"
    if not report.exists():
        raise DatasheetError(f"{report}: no sign-off run")
    stamp = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    run_name = f"signoff run signoff/rhinocal.toml finished {stamp:%Y-%m-%d %H:%M} UTC at commit {commit}"

    benches = row_benches(configuration_text(ROOT / "signoff" / "rhinocal.toml"))
    results = read_table(signoff / "spec" / "table.md")
    limits_text = (ROOT / "signoff" / "rhinocal.limits.toml").read_text() + (ROOT / "signoff" / "rhinocal.toml").read_text()
    about_to_name = dict((about, name) for name, about in
                         re.findall(r'name = "([^"]+)"\n(?:.*\n){0,6}?about = "([^"]+)"', limits_text))
    result_rows = []
    for row in results:
        name = about_to_name.get(row["Row"], "")
        bench = benches.get(name, "")
        where = row["Where"] or "not run"
        worst_text = f"{row['Worst']} {row['Unit']}" if row["Worst"] else "none"
        result_rows.append([row["Row"], row["Limit"], worst_text, where,
                            view(bench) if bench else "", row["Status"]])
    cdac_rows = [[row["Row"], row["Limit"], f"{row['Worst']} {row['Unit']}".strip(), row["Where"],
                  "extracted array", row["Status"]] for row in read_table(cdac / "spec" / "table.md")]

    offsets = [figures["offset_mv"] for figures in sample_runs(signoff / "spec" / "comparator_offset").values()
               if "offset_mv" in figures] if (signoff / "spec" / "comparator_offset").exists() else []
    model_runs = sample_runs(signoff / "spec" / "model")
    worst_run = max(model_runs, key=lambda name: model_runs[name].get("dnl_lsb", 0))
    curves = signoff / "spec" / "model" / worst_run / "curves"
    label = f"model, sample {worst_run} (largest DNL after calibration), {run_name}"
    title = f"model, {worst_run}, {stamp:%Y-%m-%d} at {commit}"
    plot_linearity(curves, title, out / "linearity.png")
    plot_spectrum(curves, title, out / "spectrum.png")

    lsb = [figures["lsb_mv"] for figures in model_runs.values() if "lsb_mv" in figures]
    cp = [figures["cp_ff"] for figures in model_runs.values() if "cp_ff" in figures]
    values = {(row["row"], row["where"]): row for row in read_values(signoff / "spec" / "values.csv")}
    power = values.get(("power", "tt"))

    text = [".. generated by scripts/datasheet.py (make datasheet); do not edit by hand", "",
            "rhinocal-adc datasheet", "======================", "",
            "rhinocal-adc is a 10-bit, 1 MS/s fully differential SAR ADC in SKY130 that calibrates its own "
            "capacitor DAC at power-up. Each input is sampled on the top plates of a segmented MIM array by a "
            "bootstrapped NMOS switch, the bottom plates are switched between VREF and VSSA, and an lvt "
            "preamplifier ahead of a StrongARM latch resolves each decision. At the first enable after reset "
            "the controller measures every thermometer element against the binary sub-array, and each output "
            "code is the sum of the measured whole-unit weights.", "",
            f"Every figure on this sheet comes from one {run_name}, and from the runs of its model bench, "
            "unless its caption names another run.", "",
            "Block diagram", "-------------", "", "::", ""]
    readme = (ROOT / "README.md").read_text()
    diagram = re.search(r"```\n( VINP.*?)```", readme, re.DOTALL)
    if not diagram:
        raise DatasheetError("README.md: no block diagram")
    text += ["    " + line for line in diagram.group(1).rstrip().splitlines()] + [""]

    text += ["Ports", "-----", "", table(["Port", "Direction", "Function"], [
        ["VDDA, VSSA", "supply", "analog supply, 1.62 to 1.98 V"],
        ["VCCD, VSSD", "supply", "controller supply, 1.62 to 1.98 V"],
        ["VREF", "input", "1.2 V reference, referred to VSSA"],
        ["VCM", "input", "0.9 V common mode for calibration"],
        ["IBIAS", "input", "5 uA into a diode-connected NMOS, on while EN is high"],
        ["VINP, VINN", "input", "0.9 V common mode, 2.4 Vpp differential full scale"],
        ["CLK", "input", "16 MHz, may stop while EN is low"],
        ["RST_N, EN, CAL", "input", "reset, enable, calibration request"],
        ["DOUT[9:0], VALID", "output", "code and its strobe"],
        ["CAL_DONE, CAL_ERR", "output", "calibration state"]])]

    text += ["Operating conditions", "--------------------", "", table(["Quantity", "Range"], [
        ["VDDA and VCCD", "1.62 to 1.98 V"], ["Temperature", "-20 to 85 C"],
        ["Clock", "16 MHz, one conversion every 16 cycles (1 MS/s)"],
        ["Calibration", "3700 cycles after the first enable (231.25 us)"],
        ["Wake", "first code 21 cycles after EN"],
        ["LSB (model, over all samples)", f"{min(lsb):.3f} to {max(lsb):.3f} mV" if lsb else "not run"],
        ["Top-plate parasitic C_P (model)", f"{min(cp):.0f} to {max(cp):.0f} fF" if cp else "not run"]])]

    text += ["Results", "-------", "",
             "The worst value of each row over the corners tt (1.8 V, 27 C), ss (1.62 V, -20 C, passives high) "
             "and ff (1.98 V, 85 C, passives low), and over the mismatch samples where the row has them. The "
             "View column says what was simulated. signoff marks rows of this configuration \"on the "
             "schematic\", since its kind is models, although the comparator and the array in the converter "
             "benches are extracted layouts; the other blocks are schematics.", "",
             table(["Row", "Limit", "Worst", "Where", "View", "Status"], result_rows),
             "The drawn array alone (signoff run signoff/cdac.toml of the same run):", "",
             table(["Row", "Limit", "Worst", "Where", "View", "Status"], cdac_rows),
             "signoff extracts the array once, at nominal. At ss and ff only the MIM units follow the corner "
             "through their model, and the wiring's capacitance (array_top_wiring) is the nominal one at every "
             "corner. The wiring is about a fifth of each element's weight and moves it by well under 0.1 LSB "
             "over the corners (doc/array.rst).", ""]

    if offsets:
        text += [f"The comparator offset is untrimmed. Over {len(offsets)} fixed-seed mismatch samples at tt its "
                 f"mean is {np.mean(offsets):.2f} mV and its sigma {np.std(offsets, ddof=1):.2f} mV "
                 "(extracted comparator).", ""]
    if power:
        text += [f"Power at 1 MS/s, 1.8 V, 27 C, typical: {float(power['value']):.1f} uW from VDDA, VREF and the "
                 "bias current, on transistors with the extracted comparator and array (ramp bench). The "
                 "controller's VCCD is not counted.", ""]
    text += merit_lines(power, [row for key, row in values.items() if key[0] == "sndr"])

    text += ["Linearity and SNDR", "------------------", "",
             "The model converts with the line capacitances of the extracted array, C_P, comparator offset and "
             "noise, and sampler gain and distortion, all simulated at the corner and sample, then calibrates "
             "with CAL_REPEATS = 7 as the controller does. Worst over the samples of each corner:", "",
             table(["Corner", "Samples", "DNL before", "DNL after", "INL before", "INL after",
                    "Missing before", "Missing after", "SNDR before (dB)", "SNDR after (dB)"],
                   model_summary(model_runs)),
             ".. figure:: linearity.png", "", f"   DNL and INL before and after calibration ({label}).", "",
             ".. figure:: spectrum.png", "", f"   Output spectrum at -1 dBFS near 500 kHz ({label}).", "",
             ".. figure:: array.png", "",
             "   One side's drawn array (make array, picture by scripts/plot_array.py).", ""]
    text += calibration_range_section(signoff, out, run_name)

    pending = [line for line in (ROOT / "signoff" / "pending").read_text().splitlines()
               if line.strip() and not line.startswith("#")]
    text += ["Open items", "----------", "", "These items of the specification are open at this run "
             "(signoff/pending):", ""]
    text += [f"* ``{line.split()[0]}``: {line.split(None, 1)[1]}" for line in pending] + [""]
    (out / "datasheet.rst").write_text("\n".join(text))


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, plot_calibration_range.PlotError, calibration_range.ModelError, OSError, ValueError,
            KeyError) as error:
        raise SystemExit(f"datasheet: {error}")
