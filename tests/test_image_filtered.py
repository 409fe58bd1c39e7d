import shutil
import sys
import pathlib

import pytest

from weyquad import image_filtered, sweeps

CASES = pathlib.Path(__file__).parent / "cases"
OUT = CASES / "image_filtered"


@pytest.fixture(autouse=True)
def run_tree(tmp_path, monkeypatch):
    """The case's run folders with each post.txt as the post.log that signoff leaves."""
    tree = tmp_path / "image_filtered"
    shutil.copytree(CASES / "image_filtered", tree)
    for record in tree.rglob("post.txt"):
        record.rename(record.with_suffix(".log"))
    monkeypatch.setattr(sys.modules[__name__], "OUT", tree)
PLACE = "slow_hot chf_code=9.0 frf=2440000000.0"


def irr(where, number, row="filtered_image_rejection"):
    return sweeps.Value(row, where, number, "dB", "schematic")


def test_results_of_the_nominal_run_and_each_sample():
    values = [irr(f"{PLACE} sample 2", 26.2, "filtered_image_rejection_samples"), irr(PLACE, 26.5),
              irr(f"{PLACE} sample 1", 25.9, "filtered_image_rejection_samples"), irr(f"{PLACE} sample 1", 25.9),
              irr("tt chf_code=6.0 frf=2440000000.0", 27.0)]
    results = image_filtered.image_results(values, OUT, "slow_hot")
    assert [sample for sample, _ in results] == [None, 1, 2]
    assert results[0][1]["if_irr_db"] == pytest.approx(43.7)
    assert results[1][1]["gain_db"] == pytest.approx(35.0)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_worst_sample_in_either_order(order):
    results = [(1, {"irr_db": 25.9}), (2, {"irr_db": 26.2})]
    assert image_filtered.worst([results[n] for n in order])[0] == 1


def test_results_that_disagree_fail():
    with pytest.raises(sweeps.SweepError, match="26.5 in one row and 26.4"):
        image_filtered.image_results([irr(PLACE, 26.5), irr(PLACE, 26.4, "filtered_image_rejection_samples")], OUT, "slow_hot")
    with pytest.raises(sweeps.SweepError, match="post.log holds irr_db 26.5, values.csv 30"):
        image_filtered.image_results([irr(PLACE, 30.0)], OUT, "slow_hot")


def test_a_run_without_all_its_figures_fails():
    with pytest.raises(sweeps.SweepError, match="if_irr_db is never printed"):
        image_filtered.image_results([irr(f"{PLACE} sample 3", 26.2)], OUT, "slow_hot")
    with pytest.raises(sweeps.SweepError, match="no run folder"):
        image_filtered.image_results([irr(f"{PLACE} sample 4", 26.2)], OUT, "slow_hot")


def test_no_result_has_no_worst():
    with pytest.raises(sweeps.SweepError, match="no image rejection"):
        image_filtered.worst([])
