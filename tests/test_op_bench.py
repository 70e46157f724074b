# ------------------------------------------------------------------------------
# test_op_bench.py   Known answers for the op bench's own figures
# ------------------------------------------------------------------------------

import pytest


def test_output_common_mode(run_bench):
    found, _ = run_bench("op", "double_op.spice")
    assert found["vocm_v"] == pytest.approx([0.80], abs=1e-6)


def test_summing_nodes_against_common_mode(run_bench):
    found, _ = run_bench("op", "double_op.spice")
    assert found["vsum_dev_v"] == pytest.approx([0.03, 0.02], abs=1e-6)
