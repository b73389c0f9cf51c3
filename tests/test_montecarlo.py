"""The Monte Carlo summary of `make montecarlo`."""

import math

import pytest

from rims.checks.montecarlo import MonteCarloError, main, summarize


def sample(runs, number, value, seed=None, deck=None):
    folder = runs / f"tt_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck if deck is not None else f"* bench\n.option seed={seed or number}\n")
    (folder / "run.log").write_text(f"trip_rise = 0.6\nvos_mv = {value}\n")
    return folder


@pytest.mark.parametrize("values, worst", [((-3.0, 1.0, 2.0), -3.0), ((3.0, -1.0, -2.0), 3.0),
                                            ((1.0, -2.5, 2.0), -2.5)])
def test_worst_is_farthest_from_zero_in_any_order(tmp_path, values, worst):
    for number, value in enumerate(values, 1):
        sample(tmp_path, number, value)
    summary = summarize(tmp_path, "vos_mv", expected=3)
    assert summary.worst.value == worst
    mean = sum(values) / 3
    assert summary.mean == pytest.approx(mean)
    assert summary.sigma == pytest.approx(math.sqrt(sum((v - mean) ** 2 for v in values) / 2))


def test_table_names_the_seed_range_and_the_worst_sample(tmp_path):
    for number, value in ((1, 0.5), (2, -1.5), (10, 1.0)):
        sample(tmp_path, number, value, seed=100 + number)
    output = tmp_path / "table.md"
    assert main([str(tmp_path), "vos_mv", str(output), "--samples", "3"]) == 0
    table = output.read_text()
    assert "| seeds | 101 to 110 |" in table
    assert "| worst sample | -1.5 (sample 2, seed 102) |" in table


@pytest.mark.parametrize("case, reason", [
    ("no figure", "printed 0 times"),
    ("garbled figure", "not a number"),
    ("no seed", "0 seed lines"),
    ("no log", "is missing"),
    ("one sample", "at least two"),
    ("count", "expected 5"),
])
def test_a_missing_or_garbled_sample_fails(tmp_path, case, reason):
    sample(tmp_path, 1, 0.5)
    if case != "one sample":
        folder = sample(tmp_path, 2, 1.0)
        if case == "no figure":
            (folder / "run.log").write_text("trip_rise = 0.6\n")
        elif case == "garbled figure":
            (folder / "run.log").write_text("vos_mv = 1.O\n")
        elif case == "no seed":
            (folder / "run.sp").write_text("* bench\n")
        elif case == "no log":
            (folder / "run.log").unlink()
    with pytest.raises(MonteCarloError, match=reason):
        summarize(tmp_path, "vos_mv", expected=5 if case == "count" else None)
    assert main([str(tmp_path), "vos_mv", str(tmp_path / "out.md"), "--samples", "5"]) == 1
