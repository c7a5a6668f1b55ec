# ===========================================================================
# test_core_slots.py   cores shared by the benches' ngspice runs
# ===========================================================================
import os
import subprocess
import sys

from mamspineclock import spice


def test_slots_run_out_at_the_count_and_come_back(tmp_path):
    first = spice._try_slots(tmp_path, 2)
    second = spice._try_slots(tmp_path, 2)
    assert first is not None and second is not None
    assert spice._try_slots(tmp_path, 2) is None
    first.close()
    again = spice._try_slots(tmp_path, 2)
    assert again is not None
    assert spice._try_slots(tmp_path, 3) is not None
    second.close()
    again.close()


def test_slot_held_by_another_process_is_taken(tmp_path):
    holder = subprocess.Popen(
        [sys.executable, "-c",
         "import fcntl, sys; handle = open(sys.argv[1], 'a'); fcntl.flock(handle, fcntl.LOCK_EX); "
         "print('held', flush=True); sys.stdin.read()", str(tmp_path / "slot.00")],
        stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)
    try:
        assert holder.stdout.readline().strip() == "held"
        assert spice._try_slots(tmp_path, 1) is None
    finally:
        holder.stdin.close()
        holder.wait()
    # the lock goes with the process
    assert spice._try_slots(tmp_path, 1) is not None


def test_a_live_marker_holds_back_the_others(tmp_path):
    assert not spice._waiting_first(tmp_path)
    marker = tmp_path / ("first.%d.1" % os.getpid())
    marker.touch()
    assert spice._waiting_first(tmp_path)
    marker.unlink()
    finished = subprocess.run([sys.executable, "-c", "import os; print(os.getpid())"],
                              capture_output=True, text=True)
    stale = tmp_path / ("first.%s.1" % finished.stdout.strip())
    stale.touch()
    assert not spice._waiting_first(tmp_path)
    assert not stale.exists()


def test_core_slot_holds_one_slot_and_asks_first(tmp_path):
    with spice.core_slot(first=True, folder=tmp_path, count=1):
        assert spice._try_slots(tmp_path, 1) is None
        assert not list(tmp_path.glob("first.*"))
    assert spice._try_slots(tmp_path, 1) is not None
    assert not spice.asks_first()
    with spice.first_runs():
        assert spice.asks_first()
        with spice.first_runs(False):
            assert not spice.asks_first()
        assert spice.asks_first()
    assert not spice.asks_first()
