# ===========================================================================
# test_spine_bench.py   stages and spread of the spine duty budget
# ===========================================================================
import math

import pytest

from mamspineclock import spinebench as spine


# ---------------------------------------------------------------------------
# Device stages
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("path, stage", [
    ("xdco.nmp1", "ring"), ("xdco.nhdr", "ring"), ("xdco.nop", "dco output"),
    ("xdco.ntn", "dco tap"), ("xdco.nsf8", None), ("xbias.nbn", "bias"),
    ("xspl.nmp1", "splitter"), ("xgate.xen1.nmn1", "gate"), ("xdrv.nmn3", "driver"),
    ("xpair.nmp3", "pair"), ("xrxp.nmp1", "receiver"), ("xrxn.nmn1", "receiver")])
def test_devices_fall_in_their_stage(path, stage):
    assert spine.device_stage(path) == stage


def test_unknown_device_is_refused():
    with pytest.raises(spine.BenchError):
        spine.device_stage("xother.nmp1")


# ---------------------------------------------------------------------------
# Root-sum-square by stage
# ---------------------------------------------------------------------------

def test_spread_adds_in_quadrature_and_scales_with_sigma():
    spread = spine.stage_rss([0.3, -0.4, 0.1], ["ring", "ring", "gate"], 0.020, 0.010)
    assert spread["ring"] == pytest.approx(1.0)
    assert spread["gate"] == pytest.approx(0.2)
    assert spread["all"] == pytest.approx(2 * math.sqrt(0.26))


def test_spread_ignores_the_order_of_devices():
    forward = spine.stage_rss([0.5, 0.0, -0.2], ["gate", "pair", "gate"], 0.010, 0.010)
    backward = spine.stage_rss([-0.2, 0.0, 0.5], ["gate", "pair", "gate"], 0.010, 0.010)
    assert forward == backward
    assert forward["pair"] == 0.0


@pytest.mark.parametrize("changes, stages", [
    ([], []), ([0.1, 0.2], ["gate"]), ([float("nan")], ["gate"])])
def test_missing_or_garbled_changes_fail(changes, stages):
    with pytest.raises(ValueError):
        spine.stage_rss(changes, stages, 0.010, 0.010)
