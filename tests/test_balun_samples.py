import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import balun_samples  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_signed_balance_sign_follows_outp():
    imbalance, phase = balun_samples.signed_balance("vp_re = 2\nvp_im = 0\nvn_re = -1\nvn_im = 0\n")
    assert imbalance == pytest.approx(6.0206, abs=1e-3) and phase == pytest.approx(0.0, abs=1e-9)
    _, lead = balun_samples.signed_balance("vp_re = 0.9962\nvp_im = 0.0872\nvn_re = -1\nvn_im = 0\n")
    assert lead == pytest.approx(5.0, abs=0.01)


def test_summary_keeps_the_worst_sign():
    mean, sigma, worst = balun_samples.summary({1: 0.1, 2: -0.3, 3: 0.2})
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(0.26458, abs=1e-4)
    assert worst == (2, -0.3)


def test_folder_without_samples_fails(tmp_path):
    with pytest.raises(MeasureError):
        balun_samples.samples(tmp_path)
