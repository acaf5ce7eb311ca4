# ----------------------------------------------------------------------------
# test_spread.py - sigma of a mismatch run by sample folder
# ----------------------------------------------------------------------------
import pytest

from measure.spread import main, read_sample, summarise


def log(thr, fallback=False):
    text = "Note: Transient op started\n" if fallback else ""
    return text + "thr_mv = %g\no1_offset_mv = 0.1\n" % thr


# ----------------------------------------------------------------------------
# reading and the sigma
# ----------------------------------------------------------------------------
def test_sigma_of_known_samples():
    result = summarise([read_sample(log(value)) for value in (59.0, 60.0, 61.0)])
    assert result["thr_mv"] == pytest.approx((60.0, 1.0))
    assert result["failed"] == 0


def test_fallback_sample_is_left_out_and_counted():
    samples = [read_sample(log(60.0)), read_sample(log(62.0)), read_sample(log(35.0, True))]
    result = summarise(samples)
    assert result["thr_mv"][0] == pytest.approx(61.0)
    assert result["failed"] == 1


def test_sample_without_figure_is_counted():
    samples = [read_sample(log(60.0)), read_sample(log(61.0)), read_sample("no figures\n")]
    assert summarise(samples)["failed"] == 1


# ----------------------------------------------------------------------------
# missing input
# ----------------------------------------------------------------------------
def test_folder_without_logs_fails(tmp_path):
    with pytest.raises(SystemExit):
        main([str(tmp_path)])


def test_single_good_sample_fails(tmp_path):
    sample = tmp_path / "spec" / "threshold" / "tt_sample_1"
    sample.mkdir(parents=True)
    (sample / "run.log").write_text(log(60.0))
    with pytest.raises(SystemExit):
        main([str(tmp_path)])
