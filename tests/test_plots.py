import xml.etree.ElementTree as ElementTree

import pytest

from aralia.plots import CORNERS, bin_count, histogram, histogram_figure, main, sweep_times, write_histogram
from aralia.spike import SWEEP_CURRENTS
from aralia.state import ReadingError
from sample_runs import sweep_run

SVG = "{http://www.w3.org/2000/svg}"


# HISTOGRAM

def test_known_values_give_known_bin_counts():
    counts, edges = histogram([1, 1, 2, 3, 3, 3, 4, 5, 5, 5])
    assert counts == [2, 1, 3, 1, 3]
    assert edges == pytest.approx([1.0, 1.8, 2.6, 3.4, 4.2, 5.0])


@pytest.mark.parametrize("samples, bins", [(2, 5), (40, 6), (300, 17), (10000, 40)])
def test_bin_count(samples, bins):
    assert bin_count(samples) == bins


@pytest.mark.parametrize("values, tallest", [([1, 1, 1, 2, 3, 4, 5], 0), ([1, 2, 3, 4, 5, 5, 5], 4)])
def test_tallest_bar_is_the_fullest_bin_in_either_order(values, tallest):
    axes = histogram_figure(values, "spike.t_spike_us").axes[0]
    heights = [bar.get_height() for bar in axes.patches]
    assert heights == histogram(values)[0]
    assert heights.index(max(heights)) == tallest
    assert axes.get_title() == "spike.t_spike_us, 7 samples"


def test_equal_values_give_one_full_bar():
    counts, _ = histogram([2.0, 2.0, 2.0])
    assert sorted(counts) == [0, 0, 0, 0, 3]


def test_written_histogram_is_svg_that_names_its_run_and_repeats_exactly(tmp_path):
    first, second = tmp_path / "first.svg", tmp_path / "second.svg"
    for path in (first, second):
        write_histogram(path, [1.0, 2.0, 2.5, 3.0, 3.0], "standby.ratio", "make mc on a trial tree")
    assert ElementTree.parse(first).getroot().tag == f"{SVG}svg"
    assert "make mc on a trial tree" in first.read_text()
    assert "<dc:date>" not in first.read_text()
    assert first.read_bytes() == second.read_bytes()


# SPIKE TIME AGAINST PHOTOCURRENT

def test_sweep_times_are_read_in_seconds(tmp_path):
    sweep_run(tmp_path / "sweep" / "tt")
    times = sweep_times(tmp_path, "tt")
    assert len(times) == len(SWEEP_CURRENTS)
    assert times[1e-12] == pytest.approx(1000e-6)
    assert times[10e-9] == pytest.approx(1000e-6 / len(SWEEP_CURRENTS))


def test_a_point_that_did_not_fire_fails(tmp_path):
    sweep_run(tmp_path / "sweep" / "tt", failed=("5n",))
    with pytest.raises(ReadingError, match="t_5na_us"):
        sweep_times(tmp_path, "tt")


def test_a_garbled_time_fails(tmp_path):
    sweep_run(tmp_path / "sweep" / "tt")
    post = tmp_path / "sweep" / "tt" / "post.log"
    post.write_text(post.read_text().replace("t_1pa_us = 1000", "t_1pa_us = 1000us"))
    with pytest.raises(ReadingError, match="t_1pa_us"):
        sweep_times(tmp_path, "tt")


def test_curve_of_every_corner_is_written(tmp_path, capsys):
    for corner in CORNERS:
        sweep_run(tmp_path / "sweep" / corner)
    out = tmp_path / "curve.svg"
    assert main([str(tmp_path), str(out), "--note", "trial"]) == 0
    text = out.read_text()
    assert all(label in text for label in CORNERS.values())


def test_missing_corner_fails_and_writes_nothing(tmp_path, capsys):
    sweep_run(tmp_path / "sweep" / "tt")
    out = tmp_path / "curve.svg"
    assert main([str(tmp_path), str(out)]) == 1
    assert "ss_cold" in capsys.readouterr().err
    assert not out.exists()
