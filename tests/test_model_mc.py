# Model Monte Carlo and filter sizing on synthetic parameters

import json

import numpy as np
import pytest

from model import equations as eq
from model import mc
from model import stretch
from test_model_sim import synthetic_params


def mismatch_params(count=400, seed=7):
    """Samples whose covariance is known: a common 3% and an own 0.5% on each output."""
    rng = np.random.default_rng(seed)
    common = rng.standard_normal((count, 1)) * 0.03
    own = rng.standard_normal((count, 4)) * 0.005
    params = synthetic_params()
    params["mismatch_samples"] = (1e-5 * (1 + common + own)).tolist()
    return params


def test_draws_keep_the_simulated_spread():
    params = mismatch_params()
    at_corner, over_range, sigma = mc.draw(params, np.random.default_rng(1), count=20000)
    result = mc.summarise(params, at_corner, over_range, sigma)
    print(f"model_mc: drawn deviation sigma {result['sigma_drawn_pct']}, absolute {result['sigma_abs_pct']}")
    assert result["sigma_drawn_pct"] == pytest.approx((sigma * 100).tolist(), rel=0.05)
    assert result["sigma_abs_pct"] == pytest.approx([3.0] * 4, rel=0.1)
    # 3% common sigma at tt: about 9.6% of draws have an output beyond 5%
    assert 0.05 < result["typical_fail"] / 20000 < 0.16
    assert result["mismatch_fail"] == 0


def test_draws_over_range_follow_the_slopes():
    params = mismatch_params()
    params["mismatch_samples"] = [[1e-5] * 4, [1e-5 * 1.000001] * 4, [1e-5 * 0.999999] * 4]
    _, over_range, _ = mc.draw(params, np.random.default_rng(2), count=20000)
    # slope_t 0.2%/K over -40 to 105 C about 27 C: -13.4% to +15.6%, supply adds +-0.05%
    low, high = over_range.min() / 1e-5 - 1, over_range.max() / 1e-5 - 1
    assert low == pytest.approx(-0.134, abs=0.003)
    assert high == pytest.approx(0.156, abs=0.003)


def test_mc_reads_only_complete_parameters(tmp_path):
    params = synthetic_params()
    del params["slope_t"]
    (tmp_path / "params.json").write_text(json.dumps(params))
    with pytest.raises(eq.ModelError):
        mc.load(str(tmp_path))


def test_stretch_solve_meets_the_limit():
    params = synthetic_params()
    now = stretch.worst_1k(params)
    print(f"model_stretch: synthetic 1 kHz noise {now:.2f} pA/rtHz")
    assert now > stretch.LIMIT_PA
    factor = stretch.solve(params, lambda p, k: stretch.scaled(p, c=k), 1.0, 1e3, rising=True)
    assert stretch.worst_1k(stretch.scaled(params, c=factor)) == pytest.approx(stretch.LIMIT_PA, rel=1e-3)
    gm = stretch.solve(params, lambda p, k: stretch.scaled(p, gm=k), 1e-3, 1.0, rising=False)
    assert stretch.worst_1k(stretch.scaled(params, gm=gm)) == pytest.approx(stretch.LIMIT_PA, rel=1e-3)
