# ---------------------------------------------------------------------------
# test_plot_bathtub.py    model runs read by the bathtub plot
# ---------------------------------------------------------------------------

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("plot_bathtub", ROOT / "scripts" / "plot_bathtub.py")
plot_bathtub = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot_bathtub)


def test_missing_run_fails(tmp_path):
    with pytest.raises(plot_bathtub.BathtubError):
        plot_bathtub.corner_bathtub(tmp_path)


def test_garbled_parameters_fail(tmp_path):
    (tmp_path / "model_params.json").write_text("{not json")
    (tmp_path / "training.json").write_text(json.dumps({"status": 0, "delay_code": 3,
                                                        "vref_code": 32}))
    with pytest.raises(plot_bathtub.BathtubError):
        plot_bathtub.corner_bathtub(tmp_path)
