# ------------------------------------------------------------------------------------------------
# test_spice.py: the shared ngspice runner's readings
# ------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402


def test_stop_names_device_and_time():
    text = ('doAnalyses: TRAN:  Timestep too small; time = 7.75187e-08, timestep = 1.25e-19: '
            'trouble with node "xtop.xring.xqst.ci"\nrun simulation(s) aborted')
    assert spice.stop_of(text) == ("xtop.xring.xqst.ci", pytest.approx(7.75187e-08))


def test_stop_instance_form():
    text = "Timestep too small; time = 1.84e-09, timestep = 7.8e-24: trouble with xring.xqdb"
    device, when = spice.stop_of(text)
    assert device == "xring.xqdb" and when == pytest.approx(1.84e-9)


def test_no_stop():
    assert spice.stop_of("Total analysis time (seconds) = 1.2\ntime = 3e-9\n") is None


def test_numbers_keep_sign_and_exponent():
    found = spice.numbers("f_hz = 3.2e9\nvctrl_v = -1.25e-1\nnot a line = 2 3\n")
    assert found == {"f_hz": 3.2e9, "vctrl_v": -0.125}


def test_workers_setting(monkeypatch):
    monkeypatch.setenv(spice.WORKERS_SETTING, "1")
    assert spice.workers() == 1
    monkeypatch.setenv(spice.WORKERS_SETTING, "0")
    with pytest.raises(spice.BenchError):
        spice.workers()
    monkeypatch.setenv(spice.WORKERS_SETTING, "two")
    with pytest.raises(spice.BenchError):
        spice.workers()


def test_corner_missing_setting(monkeypatch):
    for name in spice.CORNER_SETTINGS.values():
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.BenchError, match="SIGNOFF_DIR"):
        spice.corner("the ring bench")


def test_stopped_run_fails(tmp_path):
    deck = tmp_path / "stop.sp"
    deck.write_text("* a deck that only echoes a stop line\nv1 a 0 1\nr1 a 0 1k\n.control\n"
                    "echo Timestep too small, time = 2e-9: trouble with xq1\n.endc\n.end\n")
    with pytest.raises(spice.NumericalStop) as caught:
        spice.run(tmp_path, "stop.sp")
    assert caught.value.device == "xq1" and caught.value.time_s == pytest.approx(2e-9)


# ---- process permits
def test_permits_without_pool_do_not_limit():
    permits = spice.Permits(None)
    with permits.held(), permits.held():
        pass


def test_permits_own_then_token(tmp_path):
    (tmp_path / "token1").touch()
    permits = spice.Permits(tmp_path)
    with permits.held():
        assert permits.own.locked()
        with permits.held():
            # the second process runs on the pool's token, which no one else can take now
            assert permits.take_token() is None
        token = permits.take_token()
        assert token is not None
        token.close()


def order_behind_a_held_permit(permits, second):
    """The order in which a held permit's holder and a second thread, entering with `second`, end."""
    import threading
    import time
    order = []

    def run():
        with second():
            order.append("second")

    with permits.held():
        worker = threading.Thread(target=run)
        worker.start()
        time.sleep(3 * spice.POLL_S)
        order.append("first done")
    worker.join(timeout=10)
    return order


def test_permits_wait_for_a_free_permit(tmp_path):
    permits = spice.Permits(tmp_path)
    assert order_behind_a_held_permit(permits, permits.held) == ["first done", "second"]


def test_permits_missing_pool_fails(tmp_path):
    with pytest.raises(spice.BenchError, match="no folder"):
        spice.Permits(tmp_path / "nowhere")


def test_permits_keep_the_own_one_for_the_critical_chain(tmp_path):
    (tmp_path / "token1").touch()
    permits = spice.Permits(tmp_path)
    with permits.critical():
        assert permits.may_take_own()
    import threading
    seen = {}

    def other():
        seen["may"] = permits.may_take_own()

    with permits.critical():
        worker = threading.Thread(target=other)
        worker.start()
        worker.join()
    # while a critical chain runs, another thread of the bench takes only the pool's tokens
    assert seen["may"] is False
    assert permits.may_take_own()


def test_permits_critical_chain_waits_for_the_own_one(tmp_path):
    import contextlib
    permits = spice.Permits(tmp_path)        # no token

    @contextlib.contextmanager
    def critical_run():
        with permits.critical(), permits.held():
            yield

    assert order_behind_a_held_permit(permits, critical_run) == ["first done", "second"]
