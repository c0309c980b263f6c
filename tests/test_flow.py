# Routed logic report tests
import pytest

from coctick import flow

SLACKS = """flow: corner slow
Startpoint: compare.div_edges[0]
worst slack max 47.486
worst slack min -3.250
"""

AREA_AND_POWER = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.87e-04   1.90e-05   1.10e-07   2.06e-04  23.3%
Clock                  8.23e-05   7.50e-05   2.57e-08   1.57e-04  17.8%
----------------------------------------------------------------
Total                  5.05e-04   3.78e-04   6.44e-07   8.84e-04 100.0%
                          57.1%      42.8%       0.1%
Design area 803 um^2 45% utilization.
"""

DRC = """violation type: Short
	srcs: net12 net40
	bbox = ( 1.2, 3.4 ) - ( 1.3, 3.5 ) on Layer M2
violation type: Metal Spacing
	srcs: net7
	bbox = ( 5.0, 6.0 ) - ( 5.1, 6.1 ) on Layer M3
"""


def test_worst_slacks_reads_both_signs():
    slacks = flow.worst_slacks(SLACKS)
    assert slacks["setup"] == pytest.approx(47.486, rel=1e-9)
    assert slacks["hold"] == pytest.approx(-3.25, rel=1e-9)


def test_worst_slacks_refuses_a_missing_or_garbled_line():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(SLACKS.replace("worst slack min -3.250\n", ""))
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(SLACKS.replace("-3.250", "-3.2.50"))
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(SLACKS + "worst slack max 12.0\n")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(SLACKS.replace("47.486", "nan"))


def test_worst_takes_the_least_slack_in_either_order():
    slow = {"setup": 47.5, "hold": 63.5}
    fast = {"setup": 310.0, "hold": 16.7}
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        result = flow.worst(corners)
        assert result["setup"] == (47.5, "slow")
        assert result["hold"] == (16.7, "fast")
    with pytest.raises(flow.FlowError):
        flow.worst({})


def test_area_and_power_known_report():
    area, utilisation = flow.design_area(AREA_AND_POWER)
    assert area == pytest.approx(803.0, rel=1e-9)
    assert utilisation == pytest.approx(45.0, rel=1e-9)
    assert flow.total_power(AREA_AND_POWER) == pytest.approx(8.84e-4, rel=1e-9)


def test_area_and_power_refuse_a_missing_or_garbled_report():
    with pytest.raises(flow.FlowError):
        flow.design_area(AREA_AND_POWER.replace("Design area", "Die area"))
    with pytest.raises(flow.FlowError):
        flow.total_power(AREA_AND_POWER.replace("8.84e-04", "8.84e-0x"))
    with pytest.raises(flow.FlowError):
        flow.total_power(AREA_AND_POWER.replace("Total                  5.05e-04", "Sum 5.05e-04"))
    with pytest.raises(flow.FlowError):
        flow.total_power(AREA_AND_POWER.replace("8.84e-04", "0.00e+00"))


def test_router_checks_count_markers_and_antenna_nets():
    router = "[INFO DRT-0199]   Number of violations = 108.\n[INFO DRT-0199]   Number of violations = {}.\n"
    assert flow.drc_markers(DRC, router.format(2)) == 2
    assert flow.drc_markers("", router.format(0)) == 0
    with pytest.raises(flow.FlowError):
        flow.drc_markers("", router.format(2))
    with pytest.raises(flow.FlowError):
        flow.drc_markers(DRC, "")
    assert flow.antenna_violations("[INFO ANT-0002] Found 3 net violations.\n"
                                   "[INFO ANT-0001] Found 5 pin violations.\n") == 3
    with pytest.raises(flow.FlowError):
        flow.antenna_violations("[INFO ANT-0001] Found 5 pin violations.\n")
    with pytest.raises(flow.FlowError):
        flow.antenna_violations("[INFO ANT-0002] Found three net violations.\n")
    with pytest.raises(flow.FlowError):
        flow.antenna_violations("[INFO ANT-0002] Found 1.5 net violations.\n")
