"""stopstart_qvco datasheet."""

from __future__ import annotations

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from qvco.phase import WaveformError, cycles, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
TITLE = "stopstart_qvco datasheet"
F_CENTRE_GHZ = 3.143

# Table V of "A Dual-Band CMOS Receiver for IEEE 802.11n Wireless LAN", the QVCO column
REFERENCE = {
    "frequency": "3.143 GHz",
    "supply": "1.2 V",
    "amplitude": "1.409 V",
    "power": "4.94 mW",
    "noise": "-105.37 dBc/Hz",
    "range": "over 16%",
    "wake": "not given",
}

# Rows that the sign-off run's samples meet and that a wider mismatch run misses: where it misses
# them, and the signoff/pending entry that holds the miss (make quad and its runs, extracted core;
# doc/design_review.rst)
MISSED_ELSEWHERE = {
    "quadrature_mismatch": ("the fast corners", "quadrature_yield"),
    "wake_phase_mismatch": ("the fast corners", "quadrature_yield"),
}
QUAD_ELSEWHERE = ("At fast_hot, at ff, 1.32 V, -40 C and at ff, 1.08 V, 85 C some samples fall "
                  "outside both rows (up to -83.0 deg settled in `make quad` at commit 7ed57b9), "
                  "so these rows are open at the fast corners.")

PINS = [
    ("VDD, VSS", "supply", "1.08 to 1.32 V, -40 to 85 C"),
    ("IREF", "in", "50 uA into the pin (about 0.6 V), from the bench reference; off in power-down"),
    ("VTUNE", "in", "0.1 to 1.1 V; the frequency rises with VTUNE"),
    ("BIAS_EN", "in", "0 / VDD logic from the sequencer; rises with ENABLE"),
    ("FAST", "in", "0 / VDD logic from the sequencer; high from ENABLE to the CORE_EN edge"),
    ("CORE_EN", "in", "0 / VDD logic from the sequencer; rises at the first clock edge after ENABLE"),
    ("IP, IN, QP, QN", "out", "LO phases from source followers, common mode 0.39 to 0.68 V, each into "
     "an AC-coupled mixer switching-quad gate"),
    ("TRIP", "out", "0 / VDD logic; high once the Q swing at the buffer outputs exceeds about "
     "0.44 Vppd, held low until about 35 ns after the detector's bias (NB_DET) rises, which "
     "lags ENABLE"),
    ("CLK", "in (sequencer)", "40 MHz clock"),
    ("RST_N", "in (sequencer)", "asynchronous reset, active low"),
    ("ENABLE", "in (sequencer)", "synchronous to CLK: it must arrive at most 15 ns after a rising edge"),
    ("READY", "out (sequencer)", "synchronised TRIP, at least two clock edges after CORE_EN"),
    ("FAULT", "out (sequencer)", "high when TRIP has not come after one reseed"),
]


class DatasheetError(Exception):
    """An input that the datasheet needs is missing or garbled."""


def say(text: str) -> None:
    print(f"datasheet: {text}", flush=True)


# ---- configuration ----

@dataclass
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    about: str
    stretch: bool
    corners: list[str]
    samples: int
    at: dict
    locked: bool

    @property
    def bench(self) -> str:
        return self.figure.partition(".")[0]

    @property
    def limit(self) -> str:
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            return f"{fmt(self.minimum)} to {fmt(self.maximum)}{unit}"
        if self.minimum is not None:
            return f">= {fmt(self.minimum)}{unit}"
        if self.maximum is not None:
            return f"<= {fmt(self.maximum)}{unit}"
        return "none"

    def within(self, value: float) -> bool:
        return ((self.minimum is None or value >= self.minimum)
                and (self.maximum is None or value <= self.maximum))


@dataclass
class Config:
    path: Path
    corners: dict[str, dict]
    rows: list[Row]


def read_toml(path: Path) -> dict:
    if not path.is_file():
        raise DatasheetError(f"configuration not found: {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise DatasheetError(f"{path}: not valid TOML: {exc}") from None


def load_config(path: Path) -> Config:
    top = read_toml(path)
    parts = [(top, False)]
    if "include" in top:
        included = ROOT / top["include"]
        parts.insert(0, (read_toml(included), True))
    corners: dict[str, dict] = {}
    rows: list[Row] = []
    for part, locked in parts:
        for corner in part.get("corner", []):
            corners[corner["name"]] = corner
        for entry in part.get("spec", []):
            rows.append(Row(entry["name"], entry.get("figure", ""), entry.get("min"),
                            entry.get("max"), entry.get("unit", ""), entry.get("about", ""),
                            bool(entry.get("stretch", False)), list(entry.get("corners", [])),
                            int(entry.get("samples", 0)), dict(entry.get("at", {})), locked))
    if "tt" not in corners:
        raise DatasheetError(f"{path}: no tt corner in the configuration or its include")
    return Config(path, corners, rows)


# ---- sign-off output folders ----

@dataclass
class Point:
    where: str
    value: float
    corner: str
    changes: tuple
    sample: int | None


@dataclass
class Run:
    folder: Path
    commit: str
    column: str                  # "extracted" or "schematic"
    command: str
    values: dict[str, list[Point]] = field(default_factory=dict)
    units: dict[str, str] = field(default_factory=dict)
    items: dict[str, dict] = field(default_factory=dict)
    parts: list[Run] = field(default_factory=list)

    def run_dir(self, bench: str, where: str) -> Path:
        return self.folder / "spec" / bench / re.sub(r"[^\w.+-]", "_", where)


def parse_where(where: str) -> tuple[str, tuple, int | None]:
    words = where.split(",")[0].split()
    if not words:
        raise DatasheetError(f"empty 'where' in values.csv: {where!r}")
    sample = None
    changes = []
    rest = words[1:]
    k = 0
    while k < len(rest):
        if rest[k] == "sample" and k + 1 < len(rest):
            sample = int(rest[k + 1])
            k += 2
            continue
        name, _, value = rest[k].partition("=")
        changes.append((name, value))
        k += 1
    return words[0], tuple(changes), sample


def read_values(path: Path) -> tuple[dict[str, list[Point]], dict[str, str]]:
    if not path.is_file():
        raise DatasheetError(f"values not found: {path} (give the output folder of a signoff run or sim)")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: header is not row,where,value,unit,netlist")
    values: dict[str, list[Point]] = {}
    units: dict[str, str] = {}
    for n, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != 5:
            raise DatasheetError(f"{path}:{n}: {len(fields)} fields, 5 expected")
        name, where, text, unit, _ = fields
        try:
            value = float(text)
            corner, changes, sample = parse_where(where)
        except ValueError:
            raise DatasheetError(f"{path}:{n}: not a number: {text!r} or {where!r}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{n}: value is not finite: {text!r}")
        if units.setdefault(name, unit) != unit:
            raise DatasheetError(f"{path}:{n}: row {name} changes its unit to {unit!r}")
        values.setdefault(name, []).append(Point(where, value, corner, changes, sample))
    return values, units


def read_report(folder: Path) -> tuple[dict | None, dict[str, dict]]:
    path = folder / "report.json"
    if not path.is_file():
        return None, {}
    try:
        report = json.loads(path.read_text())
        items = {item["name"]: item for check in report["checks"].values()
                 for item in check.get("items", [])}
    except (json.JSONDecodeError, KeyError, AttributeError, TypeError) as exc:
        raise DatasheetError(f"{path}: garbled report: {exc!r}") from None
    return report, items


def pending_rows(config: Config) -> dict[str, dict]:
    """The configuration's rows that stand in signoff/pending, for a folder without a report."""
    path = ROOT / "signoff" / "pending"
    found = {}
    if path.is_file():
        prefix = f"{config.path.stem}:spec:"
        for line in path.read_text().splitlines():
            key, _, reason = line.partition(" ")
            if key.startswith(prefix):
                found[key[len(prefix):]] = {"status": None, "pending": reason.strip()}
    return found


def pending_keys() -> set[str]:
    path = ROOT / "signoff" / "pending"
    if not path.is_file():
        raise DatasheetError(f"{path} not found")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip()}


def netlist_of(run: Run, bench: str, where: str) -> str | None:
    """extracted, schematic, or None when the run's folder is not there."""
    folder = run.run_dir(bench, where)
    cells, deck = folder / "cells.spice", folder / "run.sp"
    if not cells.is_file() or not deck.is_file():
        return None
    has_core = re.search(r"(?im)^x\S*\s.*\sqvco_cores\s*$", deck.read_text(errors="replace"))
    extracted = re.search(r"(?im)^\*\s*qvco_cores, extracted", cells.read_text(errors="replace"))
    return "extracted" if has_core and extracted else "schematic"


def load_run(folder: Path, commit: str, column: str, config: Config) -> Run:
    say(f"reading {folder} ({column}, commit {commit})")
    values, units = read_values(folder / "spec" / "values.csv")
    report, items = read_report(folder)
    if report is not None:
        name = report.get("name", "")
        if Path(config.path).stem != name:
            raise DatasheetError(f"{folder}/report.json is of {name!r}, not of {config.path}")
        command = f"signoff run {config.path.relative_to(ROOT)}"
    else:
        command = f"signoff sim {config.path.relative_to(ROOT)} ... --out {folder}"
        # the pending list is the sign-off run's, which runs the extracted core
        items = pending_rows(config) if column == "extracted" else {}
    run = Run(folder, commit, column, command, values, units, items)

    # check that every point's netlist is what the column claims
    for row in config.rows:
        for point in values.get(row.name, []):
            kind = netlist_of(run, row.bench, point.where)
            if kind == "extracted" and column == "schematic":
                raise DatasheetError(f"{folder}: row {row.name} at {point.where} ran on the extracted "
                                     "core; give a folder made with --schematic")
    return run


def merge(runs: list[Run]) -> Run:
    """One column from several folders of the same netlist kind (e.g. a pd run and a wake run)."""
    first = runs[0]
    merged = Run(first.folder, first.commit, first.column, first.command, parts=runs)
    for run in runs:
        for name, points in run.values.items():
            known = {p.where for p in merged.values.get(name, [])}
            twice = [p.where for p in points if p.where in known]
            if twice:
                raise DatasheetError(f"row {name} at {twice[0]} is in two of the given folders")
            merged.values.setdefault(name, []).extend(points)
            merged.units.setdefault(name, run.units[name])
        merged.items.update(run.items)
    return merged


def parts_of(run: Run) -> list[Run]:
    return run.parts or [run]


def find_run_dir(run: Run, bench: str, where: str) -> tuple[Run, Path] | None:
    for part in parts_of(run):
        folder = part.run_dir(bench, where)
        if folder.is_dir():
            return part, folder
    return None


def printed_figures(folder: Path) -> dict[str, float]:
    """Every `name = number` line that a run's deck or post script printed."""
    found = {}
    if not (folder / "run.log").is_file():
        raise DatasheetError(f"run log not found: {folder / 'run.log'}")
    logs = [folder / "run.log"] + [folder / "post.log"] * (folder / "post.log").is_file()
    text = "\n".join(log.read_text(errors="replace") for log in logs)
    for line in text.splitlines():
        m = re.fullmatch(r"\s*([a-z]\w*)\s*=\s*([-+0-9.eE]+)\s*", line)
        if m:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                continue
    return found


# ---- numbers ----

def fmt(value: float) -> str:
    if value == 0:
        return "0"
    text = f"{value:.4g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        text = f"{mantissa}e{int(exponent)}"
    return text


@dataclass
class Summary:
    least: str = ""
    typical: str = ""
    greatest: str = ""
    status: str = "not measured"


def summarise(row: Row, run: Run | None, config: Config) -> Summary:
    if run is None:
        return Summary(status="not run")
    points = run.values.get(row.name, [])
    if not points:
        open_row = "pending" in run.items.get(row.name, {})
        return Summary(status="not measured" + ", open" * open_row + " (stretch)" * row.stretch)
    numbers = [p.value for p in points]
    sampled = [p for p in points if p.sample is not None]
    if sampled:
        typical = f"{fmt(float(np.mean([p.value for p in sampled])))} (mean)"
    else:
        nominal = [p.value for p in points if p.corner == "tt"]
        typical = " / ".join(fmt(v) for v in nominal)

    missed = sum(not row.within(v) for v in numbers)
    if row.minimum is None and row.maximum is None:
        status = "measured"
    elif missed:
        status = f"missed ({missed} of {len(numbers)})"
    else:
        status = "met"

    # cross-check with the sign-off verdict where the folder has one
    item = run.items.get(row.name)
    if item is not None:
        if item["status"] is not None and (item["status"] == "pass") != (missed == 0):
            raise DatasheetError(f"row {row.name}: report.json says {item['status']}, "
                                 f"values.csv gives {missed} of {len(numbers)} outside {row.limit}")
        if "pending" in item and missed:
            status += ", open"

    wanted = row.corners or (["tt"] if row.samples else list(config.corners))
    measured = sorted({p.corner for p in points}, key=list(config.corners).index)
    if set(measured) < set(wanted):
        status += f", at {', '.join(measured)} only"
    if row.name in MISSED_ELSEWHERE and run.column == "extracted":
        where, key = MISSED_ELSEWHERE[row.name]
        if key not in pending_keys():
            raise DatasheetError(f"row {row.name}: its miss at {where} names {key}, "
                                 "which signoff/pending does not hold")
        if status == "met":
            status += f" at {', '.join(measured)}"
        status += f"; missed at {where}, open ({key})"

    kinds = {netlist_of(part, row.bench, p.where) for part in parts_of(run) for p in points}
    kinds.discard(None)
    if run.column == "extracted" and kinds == {"schematic"}:
        status += ", schematic (no core in the bench)"
    if row.bench == "model":
        status += ", model"
    if row.stretch:
        status += " (stretch)"
    return Summary(fmt(min(numbers)), typical, fmt(max(numbers)), status)


def conditions(row: Row, config: Config) -> str:
    words = []
    if row.samples:
        words.append(f"{row.samples} mismatch samples at {', '.join(row.corners or ['tt'])}")
    elif row.corners:
        words.append(", ".join(row.corners))
    else:
        words.append("every corner")
    for name, value in row.at.items():
        value = value if isinstance(value, list) else [value]
        words.append(f"{name} = {', '.join(fmt(float(v)) for v in value)}")
    return "; ".join(words)


# ---- plots ----

def plot_setup():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is not installed (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3,
                         "lines.linewidth": 0.8, "savefig.dpi": 100})
    return plt


def save(fig, path: Path) -> None:
    fig.savefig(path, bbox_inches="tight")
    size = path.stat().st_size
    say(f"wrote {path} ({size // 1024} kB)")
    if size > 60 * 1024:
        raise DatasheetError(f"{path} is {size // 1024} kB, over the 60 kB kept for a plot")


def wake_plot(run: Run, out: Path) -> tuple[Run, Path, dict[str, float]]:
    """The tt wake record with its phase trace; returns its run, its folder and its figures."""
    plt = plot_setup()
    found = find_run_dir(run, "wake", "tt")
    if found is None:
        raise DatasheetError(f"no wake run at tt in {', '.join(str(p.folder) for p in parts_of(run))}")
    part, folder = found
    try:
        w = read_wrdata(folder / "wave.txt")
        need = ["v(ena)", "v(core_en)", "v(ip)", "v(in)", "v(qp)", "v(qn)"]
        missing = [n for n in need if n not in w]
        if missing:
            raise WaveformError(f"vectors {missing} not in {folder / 'wave.txt'}")
    except WaveformError as exc:
        raise DatasheetError(str(exc)) from None
    figures = printed_figures(folder)
    t = w["time"]
    ena = w["v(ena)"]
    rise = np.nonzero((ena[:-1] < 0.5 * ena.max()) & (ena[1:] >= 0.5 * ena.max()))[0]
    if len(rise) != 1:
        raise DatasheetError(f"{folder / 'wave.txt'}: ENABLE rises {len(rise)} times; 1 expected")
    t0 = t[rise[0]]
    ns = (t - t0) * 1e9
    i_out = w["v(ip)"] - w["v(in)"]
    q_out = w["v(qp)"] - w["v(qn)"]
    cyc = cycles(t, i_out, q_out)
    if len(cyc) < 10:
        raise DatasheetError(f"{folder / 'wave.txt'}: only {len(cyc)} cycles of I")

    # phase and envelope from the CORE_EN edge on: before it the outputs carry no oscillation
    core_en = w["v(core_en)"]
    edge = np.nonzero((core_en[:-1] < 0.5 * core_en.max()) & (core_en[1:] >= 0.5 * core_en.max()))[0]
    t_core = t[edge[0]] if len(edge) else t[0]
    awake = [c for c in cyc if c.t >= t_core]
    at = np.array([(c.t - t0) * 1e9 for c in awake])
    phases = np.array([c.phase_deg for c in awake])

    fig, axes = plt.subplots(3, 1, figsize=(7, 5.2), sharex=True,
                             gridspec_kw={"height_ratios": [1, 1.6, 1.6]})
    for name in ("v(ena)", "v(core_en)", "v(trip)", "v(ready)", "v(fault)"):
        if name in w:
            axes[0].plot(ns, w[name], label=name[2:-1].upper())
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper left", ncol=5, fontsize=7)
    axes[1].fill_between(at, [-c.swing_i / 2 for c in awake], [c.swing_i / 2 for c in awake],
                         color="tab:blue", alpha=0.35, linewidth=0, label="I = IP - IN")
    axes[1].plot(at, [c.swing_q / 2 for c in awake], color="tab:red", label="Q = QP - QN")
    axes[1].plot(at, [-c.swing_q / 2 for c in awake], color="tab:red")
    axes[1].set_ylabel("envelope, V")
    axes[1].legend(loc="lower right", fontsize=7)

    # a few cycles of the outputs themselves, once ready or else at the end of the record
    t_zoom = figures.get("t_ready_ns", ns[-1] - 3.0)
    inset = axes[1].inset_axes([0.36, 0.1, 0.22, 0.8])
    win = (ns >= t_zoom) & (ns <= t_zoom + 1.0)
    inset.plot(ns[win], i_out[win], color="tab:blue")
    inset.plot(ns[win], q_out[win], color="tab:red")
    inset.set_xticks([])
    inset.set_yticks([])
    inset.set_title(f"1 ns from {fmt(t_zoom)} ns", fontsize=6, pad=2)
    inset.grid(False)

    axes[2].plot(at, phases, ".-", markersize=2, color="k")
    axes[2].axhspan(-95, -85, color="tab:green", alpha=0.15, label="-90 +- 5 deg")
    if len(phases) and np.all(np.abs(phases + 90) <= 45):
        axes[2].set_ylim(-135, -45)
    else:
        axes[2].set_ylim(-180, 180)
        axes[2].set_yticks([-180, -90, 0, 90, 180])
    axes[2].set_ylabel("Q against I, deg")
    axes[2].set_xlabel("time from ENABLE, ns")
    for name, colour in (("t_locked_ns", "tab:green"), ("t_ready_ns", "tab:purple")):
        if name in figures:
            for ax in axes:
                ax.axvline(figures[name], color=colour, linestyle="--", linewidth=0.8)
            axes[2].text(figures[name], axes[2].get_ylim()[1] * 0.97 + axes[2].get_ylim()[0] * 0.03,
                         f" {name[2:-3]} {fmt(figures[name])} ns", color=colour, fontsize=7,
                         va="top")
    axes[2].legend(loc="lower right", fontsize=7)
    axes[0].set_xlim(ns[0], ns[-1])
    save(fig, out)
    plt.close(fig)
    return part, folder, figures


@dataclass
class Curve:
    corner: str
    vt: np.ndarray
    freq_ghz: np.ndarray
    phase_deg: np.ndarray
    ends: dict[str, float]


def tuning_curves(folder: Path, config: Config) -> list[Curve]:
    base = folder / "spec" / "tunecurve"
    if not base.is_dir():
        raise DatasheetError(f"no tuning-curve runs in {folder} (make tunecurve)")
    curves = []
    for corner in config.corners:
        run_dir = base / corner
        if not run_dir.is_dir():
            continue
        try:
            w = read_wrdata(run_dir / "wave.txt")
            need = ["v(xq.xcores.xi_vt)", "v(xq.xcores.xq_vt)", "v(ip)", "v(in)", "v(qp)", "v(qn)"]
            missing = [n for n in need if n not in w]
            if missing:
                raise WaveformError(f"vectors {missing} not in {run_dir / 'wave.txt'}")
        except WaveformError as exc:
            raise DatasheetError(str(exc)) from None
        ends = printed_figures(run_dir)
        for name in ("f_lo_ghz", "f_hi_ghz", "vt_lo_v", "vt_hi_v"):
            if name not in ends:
                raise DatasheetError(f"{run_dir / 'run.log'}: {name} not printed")
        t = w["time"]
        vt = 0.5 * (w["v(xq.xcores.xi_vt)"] + w["v(xq.xcores.xq_vt)"])
        cyc = [c for c in cycles(t, w["v(ip)"] - w["v(in)"], w["v(qp)"] - w["v(qn)"])
               if c.t >= 70e-9]
        if len(cyc) < 100:
            raise DatasheetError(f"{run_dir / 'wave.txt'}: only {len(cyc)} cycles after 70 ns")
        mid = np.array([c.t + 0.5 * c.period for c in cyc])
        v = np.interp(mid, t, vt)
        f = np.array([1e-9 / c.period for c in cyc])
        ph = np.array([c.phase_deg for c in cyc])

        # average in 25 mV bins of the filtered tuning node
        edges = np.arange(0.1, 1.1 + 0.025, 0.025)
        k = np.digitize(v, edges)
        keep = [j for j in range(1, len(edges) + 1) if np.any(k == j)]
        curves.append(Curve(corner, np.array([v[k == j].mean() for j in keep]),
                            np.array([f[k == j].mean() for j in keep]),
                            np.array([ph[k == j].mean() for j in keep]), ends))
        say(f"tuning curve {corner}: {fmt(curves[-1].freq_ghz.min())} to "
            f"{fmt(curves[-1].freq_ghz.max())} GHz over {len(cyc)} cycles")
    if not curves:
        raise DatasheetError(f"no corner's run in {base}")
    return curves


def tuning_plot(curves: list[Curve], run: Run, out: Path) -> None:
    plt = plot_setup()
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True,
                                      gridspec_kw={"height_ratios": [2.2, 1]})
    for curve in curves:
        line, = top.plot(curve.vt, curve.freq_ghz, label=curve.corner)
        bottom.plot(curve.vt, curve.phase_deg, color=line.get_color())
    for k, fence in enumerate((F_CENTRE_GHZ * 0.97, F_CENTRE_GHZ * 1.03)):
        top.axhline(fence, color="k", linestyle=":", linewidth=0.8,
                    label="3.143 GHz +- 3%" if k == 0 else None)
    top.axhline(F_CENTRE_GHZ, color="k", linestyle="--", linewidth=0.6)

    # the tune bench's own ends, where the runs hold them
    if run is not None:
        for name, vt in (("tuning_low", 0.1), ("tuning_high", 1.1)):
            for point in run.values.get(name, []):
                if not point.changes and point.sample is None:
                    top.plot(vt, point.value, "kx", markersize=5)
    top.set_ylabel("frequency, GHz")
    top.legend(loc="upper left", fontsize=7)
    bottom.axhspan(-94, -86, color="tab:green", alpha=0.15)
    bottom.set_ylabel("Q against I, deg")
    bottom.set_xlabel("VTUNE (filtered tuning node in the core), V")
    bottom.set_xlim(0.1, 1.1)
    save(fig, out)
    plt.close(fig)


def mismatch_plot(run: Run, rows: list[Row], out: Path) -> list[str]:
    """Each sampled phase row's samples at its corner; returns the rows plotted."""
    plt = plot_setup()
    sampled = [r for r in rows if r.samples and r.bench == "wake" and r.figure.endswith("_deg")
               and any(p.sample is not None for p in run.values.get(r.name, []))]
    if not sampled:
        return []
    fig, ax = plt.subplots(figsize=(7, 2.8))
    for k, row in enumerate(sampled):
        points = sorted((p for p in run.values[row.name] if p.sample is not None),
                        key=lambda p: p.sample)
        marks, = ax.plot([p.sample + 0.15 * k for p in points], [p.value for p in points], "o",
                         markersize=4, label=f"{row.figure.partition('.')[2]} ({row.name}, "
                         f"{', '.join(row.corners or ['tt'])})")
        for fence in (row.minimum, row.maximum):
            if fence is not None:
                ax.axhline(fence, color=marks.get_color(), linestyle=":", linewidth=0.8)
    ax.axhline(-90, color="k", linestyle="--", linewidth=0.6)
    ax.set_xlabel("mismatch sample")
    ax.set_ylabel("Q against I, deg")
    ax.legend(loc="upper right", fontsize=7)
    save(fig, out)
    plt.close(fig)
    return [r.name for r in sampled]


def pd_plot(run: Run, config: Config, out: Path) -> bool:
    plt = plot_setup()
    points = run.values.get("pd_current", [])
    if not points:
        return False
    worst = {}
    for p in points:
        worst[p.corner] = max(worst.get(p.corner, 0.0), p.value)
    names = [c for c in config.corners if c in worst]
    fig, ax = plt.subplots(figsize=(5, 2.8))
    ax.bar(names, [worst[c] for c in names], color="tab:blue", width=0.5)
    for x, c in enumerate(names):
        ax.text(x, worst[c] * 1.15, fmt(worst[c]), ha="center", fontsize=7)
    row = next(r for r in config.rows if r.name == "pd_current")
    if row.maximum is not None:
        ax.axhline(row.maximum, color="tab:red", linestyle="--", linewidth=0.8,
                   label=f"limit {fmt(row.maximum)} {row.unit}")
        ax.legend(loc="upper left", fontsize=7)
    ax.set_yscale("log")
    ax.set_ylim(top=3 * max([worst[c] for c in names] + [row.maximum or 0]))
    ax.set_ylabel(f"supply current in power-down, {row.unit}")
    save(fig, out)
    plt.close(fig)
    return True


# ---- the page ----

def deck_params(path: Path) -> dict[str, str]:
    found = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                found[name] = value
    return found


def value_at(run: Run | None, name: str, corner: str = "tt") -> float | None:
    if run is None:
        return None
    for point in run.values.get(name, []):
        if point.corner == corner and not point.changes and point.sample is None:
            return point.value
    return None


def table(header: list[str], rows: list[list[str]]) -> list[str]:
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell.replace("|", "\\|") for cell in row) + " |" for row in rows]
    return lines


def write_datasheet(args, config: Config, extracted: Run, schematic: Run | None,
                    curves: list[Curve] | None, tune_commit: str) -> None:
    doc = args.out.parent
    doc.mkdir(parents=True, exist_ok=True)
    wake_png, tune_png = doc / "datasheet_wake.png", doc / "datasheet_tuning.png"
    quad_png, pd_png = doc / "datasheet_quadrature.png", doc / "datasheet_pd.png"
    layout_png = ROOT / "doc" / "qvco_cores_layout.png"
    layout_link = os.path.relpath(layout_png, doc)
    if not layout_png.is_file():
        raise DatasheetError(f"layout picture not found: {layout_png}")

    wake_run, wake_dir, wake_figures = wake_plot(extracted, wake_png)
    if curves is not None:
        tuning_plot(curves, extracted, tune_png)
    quad_rows = mismatch_plot(extracted, config.rows, quad_png)
    has_pd = pd_plot(extracted, config, pd_png)
    if not args.partial:
        if not quad_rows:
            raise DatasheetError("no mismatch samples of a wake phase row in the extracted run")
        if not has_pd:
            raise DatasheetError("no pd_current values in the extracted run")

    deck = ROOT / "benches" / "wake.sp"
    params = deck_params(deck)
    for name in ("vtune_v", "iref_a", "ten", "tclk"):
        if name not in params:
            raise DatasheetError(f"{deck}: .param {name} not found")
    tt = config.corners["tt"]

    def run_words(run: Run, *rows: str) -> str:
        """The command and commit of the folders that hold these rows (of every folder if none)."""
        parts = [p for p in parts_of(run) if not rows or any(r in p.values for r in rows)]
        return " and ".join(f"`{p.command}` at commit {p.commit}" for p in parts or parts_of(run))

    lines = [f"# {TITLE}", ""]
    lines += [
        "stopstart_qvco is a power-gated quadrature LO macro on IHP SG13G2 (sg13_lv MOS, 1.2 V) "
        "whose two NMOS LC cores, coupled through their common-source second harmonics, run at "
        "3.143 GHz with I leading Q by 90 degrees. It wakes from power-down to locked quadrature "
        "within 150 ns, seeding both cores itself, so that the receiver can sleep between frames.",
        "",
        "This page is generated by `make datasheet` "
        f"(`python3 -m qvco.datasheet {' '.join(args.argv)}`) from the runs listed under Results. "
        "Every figure on it was read from those runs, and a row that they did not measure says so.",
        "",
        "## Pins",
        "",
    ]
    lines += table(["Pin", "Direction", "Range"], [list(p) for p in PINS])
    lines += [
        "",
        "CLK, RST_N, ENABLE, READY and FAULT are pins of the sequencer (rtl/qvco_seq.sv), which "
        "drives BIAS_EN, FAST and CORE_EN and reads TRIP.",
        "",
        "## Default conditions",
        "",
        "Unless a row says otherwise, every figure is taken under these conditions, which are those "
        "of the wake bench (benches/wake.sp).",
        "",
    ]
    lines += table(["Condition", "Value"], [
        ["VDD", f"{fmt(tt['vdd'])} V"],
        ["Temperature", f"{fmt(tt['temp'])} C"],
        ["Corner", "tt: typical MOS and passives"],
        ["VTUNE", f"{params['vtune_v']} V through 1 kohm"],
        ["IREF", f"{params['iref_a'].replace('u', ' uA')}, stepped on with ENABLE"],
        ["Clock", f"{params['tclk'].replace('n', ' ns')} period (40 MHz); ENABLE "
                  f"{params['ten'].replace('n', ' ns')} after a rising edge"],
        ["Load", "each phase pair drives a mixer switching quad (benches/mixer_quad.sp) "
                 "through 0.5 pF"],
    ])
    corner_rows = [[name, c["process"], f"{fmt(c['vdd'])} V", f"{fmt(c['temp'])} C",
                    ", ".join(f"{k} {c[k]}" for k in ("res", "cap") if k in c) or "typical"]
                   for name, c in config.corners.items()]
    lines += ["", "The corners are:", ""]
    lines += table(["Corner", "MOS", "VDD", "Temperature", "Passives"], corner_rows)

    # wake-up sequence
    lines += ["", "## Wake-up sequence", "",
              "The sequencer runs on the 40 MHz clock. Its steps from ENABLE are:", ""]
    lines += table(["Step", "Event"], [
        ["ENABLE rises", "BIAS_EN and FAST rise with it, without waiting for an edge; the bias, "
                         "the tail gates and the varactor nodes settle"],
        ["first edge", "CORE_EN rises and FAST falls; the tail switches close and the seeds fire, "
                       "the Q seed a quarter period after the I seed"],
        ["TRIP", "the detector sees the Q swing above its threshold, once its blanking has "
                 "ended, about 35 ns after the detector's bias (NB_DET) rises, which lags ENABLE"],
        ["READY", "TRIP through two flops, and at least two edges after CORE_EN"],
        ["no TRIP", "no TRIP by the sixth edge after CORE_EN: CORE_EN falls at the seventh, "
                    "for one edge (a reseed); a second such time-out raises FAULT"],
        ["ENABLE falls", "every output falls at once, and the sequencer is back in power-down at "
                         "the next edge"],
    ])
    lines += [
        "",
        "ENABLE must come from a register on CLK and arrive at most 15 ns after the rising edge, so "
        "that the bias has about 10 ns before the first edge. The sequencer's SDC "
        "(flow/constraint.sdc) holds ENABLE to that input delay and BIAS_EN, FAST and CORE_EN to "
        "1 ns after it. RST_N must be released by a reset synchroniser on CLK, or with ENABLE low. "
        "If TRIP falls after READY, READY follows it two edges later and the sequencer reseeds.",
    ]

    # results
    lines += ["", "## Results", "",
              "The figures come from these runs:", ""]
    run_rows = []
    for run in [schematic, extracted]:
        if run is None:
            run_rows.append(["Schematic", "not run", "", "all blocks as schematics"])
            continue
        netlist = ("the drawn core extracted (Magic, capacitance only) with the tank inductors "
                   "re-attached, the other blocks as schematics" if run.column == "extracted"
                   else "all blocks as schematics, with estimated loads on the wires between "
                   "blocks; the core's own wiring is in no schematic, since its estimate left the "
                   "top level when the core was drawn")
        for part in parts_of(run):
            run_rows.append([run.column.capitalize(), f"`{part.command}` ({part.folder})",
                             part.commit, netlist])
    lines += table(["Column", "Command (output folder)", "Commit", "Netlist"], run_rows)
    lines += [
        "",
        "Min and max are taken over every corner, condition and sample that a row holds, and typ "
        "is the value at tt (the mean of the samples for a mismatch row). Status is against the "
        "specification's limit: \"open\" marks a row that stands in signoff/pending, and a "
        "stretch row gates nothing.",
        "",
    ]
    body = []
    known = {r.name for r in config.rows}
    extra = [Row(name, "", None, None, extracted.units.get(name, ""), "not in the configuration",
                 False, [], 0, {}, False) for name in extracted.values if name not in known]
    for row in sorted(config.rows, key=lambda r: (r.stretch, not r.locked)) + extra:
        left = summarise(row, schematic, config)
        right = summarise(row, extracted, config)
        label = (f"`{row.name}`" + " *(stretch)*" * row.stretch
                 + " *(project)*" * (not row.locked and not row.stretch))
        body.append([f"{label}: {row.about}", conditions(row, config), row.limit,
                     left.least, left.typical, left.greatest, left.status,
                     right.least, right.typical, right.greatest, right.status])
    lines += table(["Parameter", "Conditions", "Limit", "Sch. min", "Sch. typ", "Sch. max", "Sch. status",
                    "Extr. min", "Extr. typ", "Extr. max", "Extr. status"], body)
    lines += [
        "",
        "The specification's rows come first, then the project's own rows (marked project), then "
        "the stretch rows. A row whose bench holds no core is schematic in both columns, and its "
        "status says so. Phase noise, when measured, is a Leeson estimate from .noise and the "
        "tank Q (model), because ngspice has no periodic noise analysis.",
    ]

    # comparison
    lines += ["", "## Comparison with the reference QVCO", "",
              "The reference is the QVCO of \"A Dual-Band CMOS Receiver for IEEE 802.11n Wireless "
              "LAN\" (Table V). This design's figures are at tt from the extracted runs listed "
              "under Results. Here the amplitude is the differential swing at the mixer switch gates "
              "and the power is the whole macro's, buffers included, so those two lines are not "
              "like for like.", ""]
    f_lo, f_hi = value_at(extracted, "tuning_low"), value_at(extracted, "tuning_high")
    span_source = "tune bench"
    typical_curve = next((c for c in curves or [] if c.corner == "tt"), None)
    if not (f_lo and f_hi) and typical_curve is not None:
        f_lo, f_hi = typical_curve.ends["f_lo_ghz"], typical_curve.ends["f_hi_ghz"]
        span_source = "tuning-curve run"
    idd = value_at(extracted, "active_current")
    swing = value_at(extracted, "swing_i")
    noise = value_at(extracted, "phase_noise")
    wake = value_at(extracted, "wake_time") or value_at(extracted, "function_typical")
    wake_name = "t_ready_ns" if value_at(extracted, "wake_time") else "t_locked_ns"
    not_measured = "not measured in these runs"
    ours = {
        "frequency": (f"3.143 GHz inside {fmt(f_lo)} to {fmt(f_hi)} GHz ({span_source})"
                      if f_lo and f_hi
                      else f"{fmt(wake_figures['freq_ghz'])} GHz at VTUNE {params['vtune_v']} V"
                      if "freq_ghz" in wake_figures else not_measured),
        "supply": f"{fmt(tt['vdd'])} V",
        "amplitude": (f"{fmt(swing)} Vppd differential at the switch gates" if swing
                      else not_measured),
        "power": (f"{fmt(idd * tt['vdd'])} mW, whole macro with its four buffers" if idd
                  else not_measured),
        "noise": f"{fmt(noise)} dBc/Hz (model, Leeson)" if noise else not_measured,
        "range": (f"{fmt(200 * (f_hi - f_lo) / (f_hi + f_lo))}% over VTUNE 0.1 to 1.1 V "
                  f"({span_source})"
                  if f_lo and f_hi else not_measured),
        "wake": f"{fmt(wake)} ns ({wake_name})" if wake else not_measured,
    }
    names = {"frequency": "Frequency", "supply": "Supply", "amplitude": "Output amplitude",
             "power": "Power", "noise": "Phase noise at 1 MHz", "range": "Tuning range",
             "wake": "Power-down to quadrature"}
    lines += table(["Figure", "Reference QVCO (Table V)", "stopstart_qvco"],
                   [[names[k], REFERENCE[k], ours[k]] for k in names])

    # plots
    lines += ["", "## Plots", "", "### Wake-up", "",
              f"![wake-up at tt]({wake_png.name})", "",
              f"The wake bench at tt (extracted; {wake_dir.relative_to(wake_run.folder)} of "
              f"`{wake_run.command}` at commit {wake_run.commit}): the "
              "control lines, the differential outputs, and the phase of Q against I for each "
              "cycle, measured by qvco/phase.py. Time is counted from ENABLE.", ""]
    lines += ["### Tuning curves", ""]
    if curves is not None:
        corners_done = ", ".join(c.corner for c in curves)
        lines += [f"![tuning curves]({tune_png.name})", "",
                  "Frequency and phase against the cores' filtered tuning node while VTUNE ramps "
                  "from 0.1 to 1.1 V in 200 ns (extracted; benches/tunecurve.sp through "
                  f"`make tunecurve` at commit {tune_commit}, folder {args.tunecurve}, corners "
                  f"{corners_done}). The dotted lines are 3.143 GHz plus and minus 3%."
                  + (" The crosses are the tune bench's ends at tt from the extracted run."
                     if value_at(extracted, "tuning_low") or value_at(extracted, "tuning_high")
                     else ""),
                  "", "Both ends are also read over ten cycles while VTUNE is held:", ""]
        lines += table(["Corner", "Low end", "High end"],
                       [[c.corner, f"{fmt(c.ends['f_lo_ghz'])} GHz at {fmt(c.ends['vt_lo_v'])} V",
                         f"{fmt(c.ends['f_hi_ghz'])} GHz at {fmt(c.ends['vt_hi_v'])} V"]
                        for c in curves])
        lines.append("")
    else:
        lines += ["The tuning curves were not run (`make tunecurve`).", ""]
    lines += ["### Quadrature over the mismatch run", ""]
    if quad_rows:
        lines += [f"![quadrature over mismatch]({quad_png.name})", "",
                  f"Phase of Q against I for each fixed-seed mismatch sample at the corner that "
                  f"the legend names (rows "
                  f"{', '.join(quad_rows)}; extracted; {run_words(extracted, *quad_rows)}). The dotted lines "
                  "are the rows' limits. " + QUAD_ELSEWHERE, ""]
    else:
        lines += ["The mismatch run is not in these runs.", ""]
    lines += ["### Power-down current", ""]
    if has_pd:
        lines += [f"![power-down current]({pd_png.name})", "",
                  "Supply current in power-down at each corner, the worse of VTUNE 0.1 and 1.1 V, "
                  f"bench reference off (row pd_current; extracted; {run_words(extracted, 'pd_current')}).", ""]
    else:
        lines += ["The power-down current is not in these runs.", ""]
    lines += ["### Layout of the core", "",
              f"![drawn core]({layout_link})", "",
              "The drawn common-centroid core (layout/qvco_cores.py, `make layout`): both cores, "
              "their varactors and MIMs, with the tank inductors off the cell.", ""]
    args.out.write_text("\n".join(lines))
    say(f"wrote {args.out}")


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(description=TITLE)
    ap.add_argument("extracted", nargs="*", type=Path, default=[Path("build/signoff/qvco")],
                    help="output folders of the extracted run (signoff run or signoff sim)")
    ap.add_argument("--commit", required=True, help="commit of the extracted run")
    ap.add_argument("--schematic", type=Path, action="append", default=[],
                    help="output folder of a run made with signoff sim ... --schematic")
    ap.add_argument("--schematic-commit", help="commit of the schematic run (default --commit)")
    ap.add_argument("--tunecurve", type=Path, default=Path("build/tunecurve"),
                    help="output folder of make tunecurve")
    ap.add_argument("--tunecurve-commit", help="commit of the tuning curves (default --commit)")
    ap.add_argument("--config", type=Path, default=ROOT / "signoff" / "qvco.toml")
    ap.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.md")
    ap.add_argument("--partial", action="store_true",
                    help="state plainly what the runs lack instead of failing")
    args = ap.parse_args(argv)
    args.argv = argv
    try:
        for commit in (args.commit, args.schematic_commit, args.tunecurve_commit):
            if commit is not None and not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", commit):
                raise DatasheetError(f"not a commit: {commit!r}")
        config = load_config(args.config.resolve())
        extracted = merge([load_run(f, args.commit, "extracted", config) for f in args.extracted])
        schematic = None
        if args.schematic:
            schematic = merge([load_run(f, args.schematic_commit or args.commit, "schematic", config)
                               for f in args.schematic])
        extracted_kinds = {netlist_of(part, row.bench, p.where) for part in parts_of(extracted)
                           for row in config.rows for p in extracted.values.get(row.name, [])}
        if "extracted" not in extracted_kinds:
            raise DatasheetError("no run in the extracted folders holds the extracted core")
        curves = None
        if args.tunecurve.is_dir() or not args.partial:
            curves = tuning_curves(args.tunecurve, config)
        write_datasheet(args, config, extracted, schematic, curves,
                        args.tunecurve_commit or args.commit)
    except DatasheetError as exc:
        print(f"datasheet: error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
