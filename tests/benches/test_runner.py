# ---------------------------------------------------------------------------
# test_runner.py: what the bench runner takes for an ngspice fault
# ---------------------------------------------------------------------------
import pytest


@pytest.mark.parametrize("line, fault", [
    ("xamplifier.error                    6.000000e-01", False),
    ("error   -1.2e-3", False),
    ("Error: no such vector v(outp)", True),
    ("Error on line 12 :", True),
    ("powerup: the run with the outputs at VSS failed before its end", True),
    ("measure rise_start failed", True),
])
def test_node_listing_is_not_a_fault(tia_ota_bench, line, fault):
    # The initial transient solution lists every node with its voltage, and a
    # node may be named error.
    found = tia_ota_bench.__globals__["FAULT"], tia_ota_bench.__globals__["NODE_VALUE"]
    assert bool(found[0].search(line) and not found[1].match(line)) is fault
