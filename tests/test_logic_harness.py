# ===========================================================================
# test_logic_harness.py   measurements of the logic bench's harness
# ===========================================================================
import pytest

from benches import logic

RELOAD_ONLY = 1 << 6


@pytest.fixture(scope="module")
def harness(tmp_path_factory):
    return logic.build_harness(tmp_path_factory.mktemp("harness"))


def parameters(folder, scale, noise_ps=0.0):
    """Every band at 4000/24 ps x scale at fine 512, so FB runs at 250 MHz / scale."""
    period = 4000.0 / 24 * scale
    slope = -0.005
    values = [4000, 45, -2.5, 30, 0.5, noise_ps]
    for _ in range(64):
        values += [period - logic.MID_CODE * slope, slope, 0.004]
    path = folder / ("parameters_%g_%g.txt" % (scale, noise_ps))
    path.write_text(" ".join(repr(float(value)) for value in values) + "\n")
    return str(path)


def idle_run(name, model, **options):
    # A reload with the run bit clear leaves the codes at mid-scale and the
    # divider free-running at N = 24.
    return logic.Run(name, model, 600, [(1, logic.CONTROL, RELOAD_ONLY)], 1, noise=False,
                     **options)


@pytest.mark.parametrize("scale", [1.0002, 0.9998, 1.0005])
def test_frequency_error_known_answer(harness, tmp_path, scale):
    run = idle_run("idle", parameters(tmp_path, scale))
    found = logic.run_harness(harness, [run])["idle"]
    assert found["lock"] == 0
    assert found["error_ppm"] == pytest.approx((1 / scale - 1) * 1e6, abs=0.5)


def test_frequency_error_follows_a_jump(harness, tmp_path):
    # a 1 ps longer period at cycle 100, 24 ps on FB, is -5988 ppm
    run = idle_run("jump", parameters(tmp_path, 1.0), extra=["jump=100:1.0"])
    found = logic.run_harness(harness, [run])["jump"]
    assert found["error_ppm"] == pytest.approx((4000 / 4024 - 1) * 1e6, abs=0.5)


def test_drift_adds_up_to_its_total(harness, tmp_path):
    run = idle_run("drift", parameters(tmp_path, 1.0), extra=["drift=10:200:0.5"])
    found = logic.run_harness(harness, [run])["drift"]
    assert found["period_ps"] == pytest.approx(4000 / 24 + 0.5, abs=1e-3)


def test_injected_counts_are_recorded(harness, tmp_path):
    run = idle_run("inject", parameters(tmp_path, 1.0), extra=["slip=300:1", "slip=400:-1"])
    found = logic.run_harness(harness, [run])["inject"]
    assert logic.injected(found) == [(300, 0, -1), (400, 0, -1)]


def test_after_the_mark_an_idle_loop_never_raises_or_opens_the_gate(harness, tmp_path):
    run = idle_run("idle_mark", parameters(tmp_path, 1.0), extra=["mark=100"])
    found = logic.run_harness(harness, [run])["idle_mark"]
    assert found["mark_gate_shut"] == 500
    assert found["mark_raises"] == 0 and found["mark_return"] == 0
    assert found["raises_locked"] == 0 and found["raised"] == 0
    assert logic.moves(found) == []


def test_noise_scale_doubles_the_wander(harness, tmp_path):
    # With one seed the free-running phase walk is the same draw, so the
    # frequency error over the last 256 cycles doubles with the noise.
    model = parameters(tmp_path, 1.0, noise_ps=0.5)
    runs = [logic.Run(name, model, 600, [(1, logic.CONTROL, RELOAD_ONLY)], 5, noise=True,
                      extra=["noise_scale=%g" % scale])
            for name, scale in (("once", 1), ("twice", 2))]
    found = logic.run_harness(harness, runs)
    assert abs(found["once"]["error_ppm"]) > 1
    assert found["twice"]["error_ppm"] == pytest.approx(2 * found["once"]["error_ppm"], rel=0.02)


def test_garbled_case_fails(harness):
    with pytest.raises(logic.BenchError, match="harness failed"):
        logic.run_harness(harness, [logic.Run("bad", "x", 10, [], 1, extra=["drift=1:0:1"])])


# ---------------------------------------------------------------------------
# Settling past the run's own cycles
# ---------------------------------------------------------------------------

QUIET_SPAN = 256 + 64


def cold_run(name, model, cycles, settle=None):
    extra = [] if settle is None else ["settle=%d" % settle]
    return logic.Run(name, model, cycles, logic.cold_writes(24), 3, noise=False, extra=extra)


def test_settling_run_ends_once_lock_is_quiet(harness, tmp_path):
    # The loop locks near cycle 630, so at cycle 700 the 256-cycle frequency
    # span still covers the acquisition, and the settling run goes on until
    # lock has been held for the quiet span.
    model = parameters(tmp_path, 1.0)
    found = logic.run_harness(harness, [cold_run("plain", model, 700),
                                        cold_run("settle", model, 700, 2000)])
    plain, settled = found["plain"], found["settle"]
    assert 0 < plain["lock_cycle"] < 700
    assert plain["cycles"] == 700 and plain["settle_cycles"] == 0 and plain["settled"] == 0
    assert plain["error_ppm"] < -1000
    assert settled["lock_cycle"] == plain["lock_cycle"]
    assert settled["cycles"] == settled["lock_cycle"] + QUIET_SPAN - 1
    assert settled["settle_cycles"] == settled["cycles"] - 700
    assert settled["settled"] == 1 and settled["quiet_cycles"] == QUIET_SPAN
    assert settled["end_lock"] == 1 and settled["end_raised"] == 0
    assert settled["end_error_ppm"] == pytest.approx(plain["error_ppm"], abs=0.01)
    assert abs(settled["error_ppm"]) < 5


def test_a_quiet_run_needs_no_settling(harness, tmp_path):
    found = logic.run_harness(harness, [cold_run("quiet", parameters(tmp_path, 1.0), 1400, 2000)])
    quiet = found["quiet"]
    assert quiet["cycles"] == 1400 and quiet["settle_cycles"] == 0 and quiet["settled"] == 1
    assert quiet["end_error_ppm"] == quiet["error_ppm"]


def test_settling_stops_at_its_limit(harness, tmp_path):
    model = parameters(tmp_path, 1.0)
    found = logic.run_harness(harness, [cold_run("short", model, 700, 50),
                                        idle_run("idle_settle", model, extra=["settle=150"])])
    assert found["short"]["cycles"] == 750 and found["short"]["settled"] == 0
    assert found["idle_settle"]["cycles"] == 750 and found["idle_settle"]["settled"] == 0
    assert found["idle_settle"]["end_lock"] == 0


def test_negative_settling_fails(harness, tmp_path):
    with pytest.raises(logic.BenchError, match="not a case"):
        logic.run_harness(harness, [cold_run("bad", parameters(tmp_path, 1.0), 10, -1)])
