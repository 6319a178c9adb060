"""Generates doc/calibration_range.png from the calibration range table of the model bench's run at tt."""

import argparse
import datetime
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from rhinocal.calibration_range import calibration_range, read_table, row_limits  # noqa: E402
from rhinocal.model import ModelError  # noqa: E402

CORNER = "tt"
TABLE = "calibration_range.txt"


class PlotError(Exception):
    pass


def model_run(run_folder, corner=CORNER):
    """The model bench's folder at the corner in a signoff run folder: the one without samples, else sample 1."""
    bench = Path(run_folder) / "spec" / "model"
    if not bench.is_dir():
        raise PlotError(f"{run_folder}: no model bench runs in spec/model")
    if (bench / corner).is_dir():
        return bench / corner
    samples = {}
    for folder in bench.iterdir():
        found = re.fullmatch(rf"{corner}_sample_(\d+)", folder.name)
        if found and folder.is_dir():
            samples[int(found.group(1))] = folder
    if not samples:
        raise PlotError(f"{bench}: no run at {corner}")
    return samples[min(samples)]


def plot(rows, limits, title, out):
    random = sorted((row for row in rows if row["kind"] == "random"), key=lambda row: row["size_units"])
    gradients = [row for row in rows if row["kind"] == "gradient"]
    sizes = [row["size_units"] for row in random]
    reached = calibration_range(rows, limits)
    dnl_limit, _, sndr_limit = limits

    figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.0))
    panels = ((axes[0], "sndr_{}_db", "SNDR (dB)", sndr_limit), (axes[1], "dnl_{}_lsb", "peak DNL (LSB)", dnl_limit))
    for axis, key, label, limit in panels:
        for when, colour in (("before", "tab:grey"), ("after", "tab:blue")):
            axis.plot(sizes, [row[key.format(when)] for row in random], "o-", ms=4, lw=1, color=colour,
                      label=f"{when} calibration")
            for row in gradients:
                axis.plot(row["rms_units"], row[key.format(when)], "*", ms=10, color=colour)
        axis.axhline(limit, ls="--", lw=0.8, color="tab:red", label="row limit")
        if reached:
            axis.axvline(reached, ls=":", lw=0.8, color="black", label=f"all three rows met up to {reached:g}")
        axis.set_xscale("log")
        axis.set_xticks(sizes, [f"{size:g}" for size in sizes])
        axis.minorticks_off()
        axis.set_xlabel("element error, units rms of one side")
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)

    # missing codes after calibration beside their points
    for row in random:
        if row["missing_after"]:
            axes[1].annotate(f"{row['missing_after']:.0f} missing", (row["size_units"], row["dnl_after_lsb"]),
                             xytext=(-12, 6), textcoords="offset points", fontsize=6, color="tab:blue")
    for row in gradients:
        axes[1].plot([], [], "*", ms=8, color="black",
                     label=f"gradient of {row['size_units']:g} units end to end, at its rms")
    axes[1].legend(fontsize=6, loc="upper left")
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def run_label(run_folder, table):
    stamp = datetime.datetime.fromtimestamp(table.stat().st_mtime, datetime.timezone.utc)
    return f"model on block runs at {CORNER}, run {table.parent.name} in {Path(run_folder).name}, {stamp:%Y-%m-%d}"


def make(run_folder, out):
    """Plots the table of the run folder's model run at tt; (table path, calibration range in units)."""
    table = model_run(run_folder) / TABLE
    rows = read_table(table)
    if not any(row["kind"] == "gradient" for row in rows):
        raise PlotError(f"{table}: no gradient case")
    limits = row_limits()
    plot(rows, limits, run_label(run_folder, table), out)
    return table, calibration_range(rows, limits)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/rhinocal",
                        help="folder of a signoff run or of signoff sim with the model bench")
    parser.add_argument("--out", default="doc/calibration_range.png")
    options = parser.parse_args(argv)
    try:
        table, reached = make(ROOT / options.run, ROOT / options.out)
    except (PlotError, ModelError, OSError) as error:
        sys.exit(f"plot_calibration_range: {error}")
    print(f"{options.out} from {table.relative_to(ROOT) if table.is_relative_to(ROOT) else table}, "
          f"calibration range {reached:g} units rms")


if __name__ == "__main__":
    main()
