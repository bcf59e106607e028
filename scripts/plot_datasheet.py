"""Plots of the datasheet, from a finished `signoff run signoff/sram16x16.toml`.

Run from the project's root: .venv/bin/python scripts/plot_datasheet.py build/signoff/sram16x16
"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["ss_cold", "sf_cold", "tt", "fs_hot", "ff_hot"]


def rows(values: Path, name: str) -> list[tuple[str, float]]:
    found = []
    with open(values, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] == name:
                found.append((row["where"], float(row["value"])))
    if not found:
        sys.exit(f"plot_datasheet: {values} has no row {name}")
    return found


def access(values: Path, folder: Path) -> None:
    by_corner = {}
    for where, value in rows(values, "read_access"):
        corner = where.split()[0]
        by_corner[corner] = max(value, by_corner.get(corner, 0.0))
    missing = [c for c in CORNERS if c not in by_corner]
    if missing:
        sys.exit(f"plot_datasheet: no read_access at {', '.join(missing)}")
    figure, axes = plt.subplots(figsize=(5, 3))
    axes.bar(CORNERS, [by_corner[c] for c in CORNERS], color="#4a72a8")
    axes.axhline(5.0, color="#b03030", linestyle="--", label="limit, 5 ns")
    axes.axhline(3.0, color="#d09020", linestyle=":", label="stretch, 3 ns")
    axes.set_ylabel("clock to dout (ns)")
    axes.set_title("Read access, extracted array")
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "read_access.png", dpi=100)


def margins(values: Path, folder: Path) -> None:
    figure, axes = plt.subplots(figsize=(5, 3))
    for name, label, color in (("read_margin_0", "stored 0", "#4a72a8"), ("read_margin_1", "stored 1", "#5a9a50")):
        axes.hist([value for _, value in rows(values, name)], bins=40, alpha=0.7, label=label, color=color)
    axes.axvline(150, color="#b03030", linestyle="--", label="limit, 150 mV")
    axes.set_xlabel("read margin (mV)")
    axes.set_ylabel("runs")
    axes.set_title("Read margins, 400 runs a value")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "read_margins.png", dpi=100)


def waveform(waves: Path, folder: Path) -> None:
    columns = []
    for line in waves.read_text().splitlines():
        fields = line.split()
        if fields:
            columns.append([float(field) for field in fields])
    if not columns or len(columns[0]) != 10:
        sys.exit(f"plot_datasheet: {waves} does not hold five time and value pairs")
    time = [row[0] * 1e9 for row in columns]
    figure, axes = plt.subplots(figsize=(6, 3.4))
    labels = ["wl", "replica rbl", "rbl, stored 1", "rbl, stored 0", "sen"]
    for index, label in enumerate(labels):
        axes.plot(time, [row[2 * index + 1] for row in columns], label=label)
    axes.set_xlim(1.5, 7.0)
    axes.set_xlabel("time (ns), clock edge at 2 ns")
    axes.set_ylabel("V")
    axes.set_title("Read of word 5 at ss_cold, extracted array")
    axes.legend(fontsize=8, loc="center right")
    figure.tight_layout()
    figure.savefig(folder / "read_waveform.png", dpi=100)


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="the folder of a signoff run of sram16x16")
    parser.add_argument("--folder", type=Path, default=Path("doc"))
    arguments = parser.parse_args()
    values = arguments.run / "spec" / "values.csv"
    access(values, arguments.folder)
    margins(values, arguments.folder)
    waves = sorted(arguments.run.glob("spec/model/ss_cold*/read_waves.txt"))
    if not waves:
        sys.exit(f"plot_datasheet: no read_waves.txt of the model bench at ss_cold under {arguments.run}")
    waveform(waves[0], arguments.folder)


if __name__ == "__main__":
    main()
