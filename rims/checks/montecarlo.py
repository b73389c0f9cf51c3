"""Summary of a Monte Carlo run of a bench: python -m rims.checks.montecarlo RUNS FIGURE OUTPUT.

RUNS is the folder of one bench in a `signoff sim` output (spec/BENCH), with
a folder tt_sample_N for each sample holding run.sp and run.log. Every sample
must give its seed and the figure once; a missing folder, seed or figure fails."""

from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MonteCarloError(Exception):
    pass


@dataclass(frozen=True)
class Sample:
    number: int
    seed: int
    value: float


@dataclass(frozen=True)
class Summary:
    figure: str
    samples: list[Sample]

    @property
    def mean(self) -> float:
        return sum(sample.value for sample in self.samples) / len(self.samples)

    @property
    def sigma(self) -> float:
        mean = self.mean
        return math.sqrt(sum((sample.value - mean) ** 2 for sample in self.samples) / (len(self.samples) - 1))

    @property
    def worst(self) -> Sample:
        """The sample farthest from zero."""
        return max(self.samples, key=lambda sample: abs(sample.value))

    def table(self) -> str:
        seeds = sorted(sample.seed for sample in self.samples)
        worst = self.worst
        rows = [("samples", f"{len(self.samples)}"), ("seeds", f"{seeds[0]} to {seeds[-1]}"),
                ("mean", f"{self.mean:.4g}"), ("sigma", f"{self.sigma:.4g}"),
                ("3 sigma", f"{3 * self.sigma:.4g}"),
                ("mean less and plus 3 sigma", f"{self.mean - 3 * self.sigma:.4g} to {self.mean + 3 * self.sigma:.4g}"),
                ("worst sample", f"{worst.value:.4g} (sample {worst.number}, seed {worst.seed})")]
        lines = [f"| {self.figure} | value |", "|---|---|"] + [f"| {name} | {value} |" for name, value in rows]
        return "\n".join(lines) + "\n"


def read_sample(folder: Path, figure: str) -> Sample:
    match = re.fullmatch(r"tt_sample_(\d+)", folder.name)
    if not match:
        raise MonteCarloError(f"{folder.name} is not a sample folder")
    deck, log = folder / "run.sp", folder / "run.log"
    for path in (deck, log):
        if not path.is_file():
            raise MonteCarloError(f"{path} is missing")
    seeds = re.findall(r"(?im)^\.option\s+seed\s*=\s*(\d+)\s*$", deck.read_text())
    if len(seeds) != 1:
        raise MonteCarloError(f"{deck}: {len(seeds)} seed lines, expected one")
    values = re.findall(rf"(?m)^{re.escape(figure)}\s*=\s*(.*?)\s*$", log.read_text())
    if len(values) != 1:
        raise MonteCarloError(f"{log}: {figure} printed {len(values)} times, expected once")
    if not re.fullmatch(NUMBER, values[0]):
        raise MonteCarloError(f"{log}: {figure} = {values[0]!r} is not a number")
    return Sample(int(match[1]), int(seeds[0]), float(values[0]))


def summarize(runs: Path, figure: str, expected: int | None = None) -> Summary:
    folders = sorted((path for path in runs.glob("tt_sample_*") if path.is_dir()),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]) if path.name.rsplit("_", 1)[1].isdigit() else -1)
    if len(folders) < 2:
        raise MonteCarloError(f"{runs}: {len(folders)} sample folders, at least two are needed")
    samples = [read_sample(folder, figure) for folder in folders]
    if expected is not None and len(samples) != expected:
        raise MonteCarloError(f"{runs}: {len(samples)} samples, expected {expected}")
    return Summary(figure, samples)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m rims.checks.montecarlo")
    parser.add_argument("runs", type=Path)
    parser.add_argument("figure")
    parser.add_argument("output", type=Path)
    parser.add_argument("--samples", type=int)
    args = parser.parse_args(argv)
    try:
        summary = summarize(args.runs, args.figure, args.samples)
    except MonteCarloError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    args.output.write_text(summary.table())
    print(summary.table(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
