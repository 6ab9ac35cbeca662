import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/primitives.toml"
FIGURES = {
    "mirror_n114": ["out1_error_pct", "out2_error_pct"],
    "mirror_p8": ["out1_error_pct"],
    "hbt_array_24": ["array_error_pct"],
    "hbt_array_12": ["array_error_pct"],
    "hbt_pair_1to8": ["dvbe_error_pct"],
}
CORNERS = ["tt", "slow_cold"]
SAMPLES = 300

PRINTED = re.compile(r"^(\w+) = (\S+)$")


class StudyError(Exception):
    pass


def read_figures(path, names):
    """The named figures that one run printed as 'name = number'."""
    path = Path(path)
    if not path.exists():
        raise StudyError(f"{path}: no run log")
    values = {}
    for line in path.read_text().splitlines():
        match = PRINTED.match(line.strip())
        if not match or match[1] not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise StudyError(f"{path}: '{line.strip()}' is not a number") from None
        if not math.isfinite(value):
            raise StudyError(f"{path}: '{line.strip()}' is not finite")
        values[match[1]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise StudyError(f"{path}: {', '.join(missing)} not printed")
    return values


def statistics(values):
    if len(values) < 2:
        raise StudyError(f"{len(values)} samples are too few for a sigma")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"mean": mean, "sigma": sigma, "least": min(values), "greatest": max(values)}


def sample_logs(folder, bench, corner, samples):
    logs = [Path(folder) / bench / f"{corner}_sample_{index}" / "run.log" for index in range(1, samples + 1)]
    extra = Path(folder) / bench / f"{corner}_sample_{samples + 1}"
    if extra.exists():
        raise StudyError(f"{extra} exists: the run holds more than {samples} samples")
    return logs


def simulate(bench, corner, samples):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    if result.returncode != 0:
        raise StudyError(f"{' '.join(command)} exited {result.returncode}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    folder = ROOT / "build" / "signoff" / f"primitives.sim.{bench}" / "spec"
    rows = []
    per_sample = [read_figures(log, FIGURES[bench]) for log in sample_logs(folder, bench, corner, samples)]
    for name in FIGURES[bench]:
        rows.append((bench, name, corner, samples, statistics([sample[name] for sample in per_sample])))
    return rows


def table(rows):
    lines = ["| Bench | Figure | Corner | Samples | Mean % | Sigma % | Least % | Greatest % |",
             "|---|---|---|---|---|---|---|---|"]
    for bench, name, corner, samples, figures in rows:
        lines.append(f"| {bench} | {name} | {corner} | {samples} | {figures['mean']:.2f} | {figures['sigma']:.2f} "
                     f"| {figures['least']:.2f} | {figures['greatest']:.2f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="mismatch of the primitives' ratio benches")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--benches", nargs="*", default=list(FIGURES))
    args = parser.parse_args(argv)
    unknown = [bench for bench in args.benches if bench not in FIGURES]
    if unknown:
        parser.error(f"unknown bench {', '.join(unknown)}")

    # each bench has its own signoff folder, so benches run side by side and corners one after another
    def run(bench):
        return [row for corner in CORNERS for row in simulate(bench, corner, args.samples)]

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(run, args.benches))
    print(table([row for rows in results for row in rows]))


if __name__ == "__main__":
    try:
        main()
    except StudyError as error:
        sys.exit(f"primitive_mismatch: {error}")
