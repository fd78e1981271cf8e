import pytest

import runner
from sizing import kit


def error_pct(gain_error):
    header = f".param gain_error={gain_error}\n"
    return runner.run("mirror_match.sp", "bench_mirror_match.sp", ["err_pct"], header)["err_pct"]


@pytest.mark.parametrize("gain_error", [0.015, -0.02, 0.0])
def test_error_of_the_ideal_mirror_in_both_senses(gain_error):
    # an output 1.5 % high must read +1.5, one 2 % low -2.0
    assert error_pct(gain_error) == pytest.approx(100 * gain_error, abs=1e-6)


def test_a_stand_in_without_the_cell_fails():
    with pytest.raises(kit.SimError, match="unknown subckt"):
        runner.run("mirror_match.sp", "bench_op.sp", ["err_pct"])
