import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model" / "model_bench.py")
model_bench = importlib.util.module_from_spec(spec)
sys.modules["model_bench"] = model_bench
spec.loader.exec_module(model_bench)


def test_equal_sensitivities_agree():
    assert model_bench.sens_error_pct(1.5563, 1.5563) == 0.0


def test_error_is_against_the_transistor_figure():
    assert model_bench.sens_error_pct(1.5665, 1.5563) == pytest.approx(0.65540, abs=1e-4)
    # a factor of 2 either way, in both orders
    assert model_bench.sens_error_pct(3.0, 1.5) == pytest.approx(100.0)
    assert model_bench.sens_error_pct(1.5, 3.0) == pytest.approx(50.0)


def test_swapped_sign_is_a_large_error():
    assert model_bench.sens_error_pct(1.5665, -1.5563) == pytest.approx(200.655, abs=1e-3)


@pytest.mark.parametrize("model, transistor", [
    (math.nan, 1.5), (1.5, math.inf), (1.5, 0.0), ("1.5", 1.5), (None, 1.5),
])
def test_missing_or_garbled_figures_raise(model, transistor):
    with pytest.raises(ValueError):
        model_bench.sens_error_pct(model, transistor)
