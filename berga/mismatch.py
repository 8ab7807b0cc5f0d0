"""Ring pair mismatch record from the samples of the pair bench."""

import argparse
import json
import sys
from collections import Counter
from pathlib import Path

import numpy as np

from berga import measure

FIGURES = ["f_s_mhz", "f_r_mhz", "mismatch_pct", "step_pct", "offset_pct", "inl_lsb", "code", "n_code"]
TOP = 31
# The trim range must reach this many sigma of pair mismatch on either side of the typical code.
COVERAGE = 4.0
SIGMA_BUDGET = 0.45


def load(path):
    """The figures and per-code readings of one run, every one of them present and finite."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such result")
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise measure.MeasureError(f"{path}: not JSON ({error})") from None
    missing = [name for name in [*FIGURES, "readings"] if name not in result]
    if missing:
        raise measure.MeasureError(f"{path}: no {', '.join(missing)}")
    for name in FIGURES:
        value = result[name]
        if not isinstance(value, (int, float)) or not np.isfinite(value):
            raise measure.MeasureError(f"{path}: {name} is {value!r}")
    if not result["readings"]:
        raise measure.MeasureError(f"{path}: no code was read")
    return result


def folders(root, samples):
    """The nominal run and each sample's run of the pair bench at the typical corner."""
    bench = Path(root) / "spec" / "pair"
    return bench / "tt", [bench / f"tt_sample_{index}" for index in range(1, samples + 1)]


def spread(values):
    values = np.asarray(values, float)
    return {"mean": float(values.mean()), "sigma": float(values.std(ddof=1)) if len(values) > 1 else 0.0,
            "least": float(values.min()), "greatest": float(values.max())}


def drift_ppm(result):
    """Largest departure of f_S from its mean over the codes of one run; ring S never changes, so the draw held."""
    stressed = np.array([pair[0] for pair in result["readings"].values()])
    return float(np.max(np.abs(stressed / stressed.mean() - 1)) * 1e6)


def summary(results):
    """Figures of the record from the samples' results."""
    if not results:
        raise measure.MeasureError("no sample to aggregate")
    figures = {name: spread([result[name] for result in results]) for name in FIGURES}
    figures["codes_read"] = spread([len(result["readings"]) for result in results])
    figures["f_s_drift_ppm"] = spread([drift_ppm(result) for result in results])
    figures["histogram"] = dict(sorted(Counter(int(result["code"]) for result in results).items()))
    return figures


def coverage(code, step, sigma, top=TOP):
    """Sigma of pair mismatch that the bank reaches below and above the typical code."""
    if sigma <= 0 or step <= 0:
        raise measure.MeasureError(f"a step of {step:.4g} % and a sigma of {sigma:.4g} % give no coverage")
    if not 0 <= code <= top:
        raise measure.MeasureError(f"code {code} is outside the bank's range 0 to {top}")
    return code * step / sigma, (top - code) * step / sigma


def budgets(nominal, figures):
    """Each budget of the record with its figure and whether it holds."""
    sigma = figures["mismatch_pct"]["sigma"]
    step = figures["step_pct"]["mean"]
    code = int(nominal["code"])
    below, above = coverage(code, step, sigma)
    return [
        (f"Pair sigma (at most {SIGMA_BUDGET} %)", f"{sigma:.4f} %", sigma <= SIGMA_BUDGET),
        ("Typical code, nominal run (14 to 17)", f"{code}", 14 <= code <= 17),
        (f"Typical code times step over sigma (at least {COVERAGE:g})", f"{below:.2f}", below >= COVERAGE),
        (f"{TOP} minus typical code, times step over sigma (at least {COVERAGE:g})", f"{above:.2f}", above >= COVERAGE),
    ]


def report(nominal, figures, samples, table):
    lines = ["BERGA ring pair mismatch record", "",
             f"Samples: {samples} fixed-seed mismatch samples at tt (seeds 2 to {samples + 1}), on the extracted core.",
             f"Nominal run: code {nominal['code']}, N {nominal['n_code']:.3f}, step {nominal['step_pct']:.4f} % per LSB, "
             f"f_S {nominal['f_s_mhz']:.3f} MHz, f_R {nominal['f_r_mhz']:.3f} MHz.", "",
             "| Figure | Mean | Sigma | Least | Greatest |", "|---|---|---|---|---|"]
    names = {
        "mismatch_pct": "Pair mismatch (f_S - f_R)/f at code 0 (%)",
        "step_pct": "Step of 1/N per LSB (%)",
        "inl_lsb": "Largest departure of 1/N from its line (LSB)",
        "code": "Code whose N lies nearest 32",
        "n_code": "N at that code, measured",
        "f_s_mhz": "f_S at code 0 (MHz)",
        "f_r_mhz": "f_R at code 0 (MHz)",
        "codes_read": "Codes read in one sample",
        "f_s_drift_ppm": "f_S change over one sample's codes (ppm)",
    }
    for name, title in names.items():
        value = figures[name]
        lines.append(f"| {title} | {value['mean']:.4g} | {value['sigma']:.4g} | {value['least']:.4g} | {value['greatest']:.4g} |")
    lines += ["", "| Budget | Figure | Status |", "|---|---|---|"]
    lines += [f"| {name} | {value} | {'met' if held else 'missed'} |" for name, value, held in budgets(nominal, figures)]
    lines += ["", "| Code | Samples |", "|---|---|"]
    lines += [f"| {code} | {number} |" for code, number in figures["histogram"].items()]
    lines += ["", "Rows judged by signoff:", "", table.strip(), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", help="the --out folder of signoff sim")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--write", required=True)
    arguments = parser.parse_args(argv)
    nominal_folder, sample_folders = folders(arguments.root, arguments.samples)
    print(f"reading {arguments.samples} samples in {arguments.root}", flush=True)
    table_path = Path(arguments.root) / "spec" / "table.md"
    try:
        nominal = load(nominal_folder / "pair.json")
        results = [load(folder / "pair.json") for folder in sample_folders]
        if not table_path.is_file():
            raise measure.MeasureError(f"{table_path}: no such table")
        text = report(nominal, summary(results), arguments.samples, table_path.read_text())
    except measure.MeasureError as error:
        print(f"Error: mismatch: {error}")
        return 1
    Path(arguments.write).write_text(text)
    print(text)
    print(f"wrote {arguments.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
