"""Tests of the first run's readers and summary"""

import pytest

from coctick import first_run

LOG = """loop: corner tt, 0.7 V, 25.0 C
ngspice: fit_group0: 17 s, 17 s of CPU
ngspice: noise_refbuf0_1: 0 s, 0 s of CPUngspice: noise_refbuf0_2: 0 s, 0 s of CPU
loop: settling run: first error -243.1 ps, over the last 100 ns 3.42 ps and 41.7 ppm, 402 s
fit_band = 98
fit_k_dn = 0.171
lock_phase_ps = 3.42187
lock_freq_ppm = 41.7
settle_mean_phase_ps = -1.25
ngspice_cpu_min = 12.5
locked = 1
"""

PENDING = """# Open items of coctick
# Keys NAME:CHECK:ITEM are read by signoff

# Closed loop
coctick:spec:bandwidth         the loop as it runs leaves 6 to 14 MHz only with no random noise
coctick:spec:model_int_step    the integral step's correction misses the model by more than 20 % at ss

flow-bench                     one short script taking the logic through the kit's stock OpenROAD flow
"""


def test_figures_of_a_known_log():
    figures = first_run.read_figures(LOG)
    assert figures == {"fit_band": 98.0, "fit_k_dn": 0.171, "lock_phase_ps": 3.42187, "lock_freq_ppm": 41.7,
                       "settle_mean_phase_ps": -1.25, "ngspice_cpu_min": 12.5, "locked": 1.0}
    assert first_run.lock_result(figures) == (True, 3.42187, 41.7)


def test_not_locked_is_read_as_such():
    figures = first_run.read_figures(LOG.replace("locked = 1", "locked = 0"))
    assert first_run.lock_result(figures) == (False, 3.42187, 41.7)


@pytest.mark.parametrize("line", ["lock_phase_ps = 3.4 ps", "lock_phase_ps = ", "lock_phase_ps = nan",
                                  "lock_phase_ps = 3.4.2"])
def test_garbled_value_line_raises(line):
    with pytest.raises(first_run.FirstRunError, match="lock_phase_ps"):
        first_run.read_figures(LOG.replace("lock_phase_ps = 3.42187", line))


def test_figure_printed_twice_raises():
    with pytest.raises(first_run.FirstRunError, match="second time"):
        first_run.read_figures(LOG + "locked = 0\n")


@pytest.mark.parametrize("name", ["locked", "lock_phase_ps", "lock_freq_ppm"])
def test_missing_lock_figure_raises(name):
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith(f"{name} ="))
    with pytest.raises(first_run.FirstRunError, match=name):
        first_run.lock_result(first_run.read_figures(text))


def test_lock_figure_out_of_place_raises():
    text = LOG.replace("\nlocked = 1", "\nloop: done locked = 1")
    with pytest.raises(first_run.FirstRunError, match="locked"):
        first_run.lock_result(first_run.read_figures(text))


@pytest.mark.parametrize("word", ["0.5", "2", "-1"])
def test_locked_neither_0_nor_1_raises(word):
    with pytest.raises(first_run.FirstRunError, match="neither 0 nor 1"):
        first_run.lock_result(first_run.read_figures(LOG.replace("locked = 1", f"locked = {word}")))


def test_pending_keys_of_a_known_file(tmp_path):
    path = tmp_path / "pending"
    path.write_text(PENDING)
    rows = first_run.read_pending(path)
    assert [key for key, _ in rows] == ["coctick:spec:bandwidth", "coctick:spec:model_int_step", "flow-bench"]
    assert rows[2][1] == "one short script taking the logic through the kit's stock OpenROAD flow"
    assert first_run.first_words(rows[0][1]) == "the loop as it runs leaves 6 to ..."
    assert first_run.first_words("two words") == "two words"


def test_pending_key_without_reason_raises(tmp_path):
    path = tmp_path / "pending"
    path.write_text(PENDING + "datasheet\n")
    with pytest.raises(first_run.FirstRunError, match="datasheet has no reason"):
        first_run.read_pending(path)


def test_missing_pending_file_raises(tmp_path):
    with pytest.raises(first_run.FirstRunError, match="cannot be read"):
        first_run.read_pending(tmp_path / "pending")


def test_log_follower_holds_back_a_partial_line(tmp_path):
    path = tmp_path / "command.log"
    follower = first_run.LogFollower(path)
    assert follower.lines() == []
    path.write_bytes(b"loop: one\nloop: tw")
    assert follower.lines() == ["loop: one"]
    with open(path, "ab") as stream:
        stream.write(b"o\nlocked = 1")
    assert follower.lines() == ["loop: two"]
    assert follower.lines(final=True) == ["locked = 1"]
    assert follower.lines(final=True) == []


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project root holding the pending file, with the bench's log still to write."""
    monkeypatch.setattr(first_run, "ROOT", tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(PENDING)
    log = tmp_path / first_run.LOG
    log.parent.mkdir(parents=True)
    return log


@pytest.mark.parametrize("locked, status", [("1", 0), ("0", 1)])
def test_summary_status_follows_the_locked_figure(project, capsys, locked, status):
    project.write_text(LOG.replace("locked = 1", f"locked = {locked}"))
    assert first_run.summary(0, 633.0) == status
    printed = capsys.readouterr().out
    assert "phase error was 3.42 ps" in printed and "frequency error 41.7 ppm" in printed
    assert "coctick:spec:model_int_step" in printed and "flow-bench" in printed


@pytest.mark.parametrize("text, code", [(None, 0), (LOG, 1), (LOG.replace("locked = 1\n", ""), 0),
                                        (LOG.replace("41.7", "41,7"), 0)])
def test_summary_fails_on_a_failed_run_or_unread_figure(project, capsys, text, code):
    if text is not None:
        project.write_text(text)
    assert first_run.summary(code, 60.0) == 2
    assert "the run failed" in capsys.readouterr().out


def test_summary_fails_without_the_pending_file(project, capsys):
    project.write_text(LOG)
    (first_run.ROOT / "signoff" / "pending").unlink()
    assert first_run.summary(0, 60.0) == 2
    assert "cannot be listed" in capsys.readouterr().out
