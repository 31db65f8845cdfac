"""Page of the model's gain drop against transistors."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import model_drop  # noqa: E402
import measure  # noqa: E402

LOG = """code = {code}
transistor_gain_small_db = 31.000
transistor_gain_large_db = 30.600
model_gain_small_db = 31.4
model_gain_large_db = 31.1
transistor_drop_db = 0.400
model_drop_db = 0.300
drop_error_db = 0.100
"""


def write_runs(folder, skip=None, garble=None):
    for index, corner in enumerate(model_drop.CORNERS):
        if corner == skip:
            continue
        (folder / corner).mkdir(parents=True)
        text = LOG.format(code=index + 5)
        if corner == garble:
            text = text.replace("model_drop_db = 0.300", "model_drop_db = nan0.3x")
        (folder / corner / "command.log").write_text(text)


def test_known_figures(tmp_path):
    write_runs(tmp_path)
    runs = model_drop.read_runs(tmp_path)
    assert runs["ss_hot"]["code"] == 6
    text = model_drop.page(runs, "make model-drop", "abc1234")
    assert "| ss_cold | 7 | 31.00 dB | 30.60 dB | 0.40 dB | 0.30 dB | 0.10 dB |" in text


@pytest.mark.parametrize("skip, garble", [("ff_cold", None), (None, "tt")])
def test_missing_or_garbled_run_fails(tmp_path, skip, garble):
    write_runs(tmp_path, skip, garble)
    with pytest.raises(measure.MeasureError):
        model_drop.read_runs(tmp_path)
