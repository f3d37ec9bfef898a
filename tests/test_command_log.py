import pytest

from iliref import command_log


def write(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    return path


def test_figures_of_a_log(tmp_path):
    path = write(tmp_path, "code = 17\nends_mv = -1.25\nother = 3\n")
    assert command_log.read_figures(path, ("ends_mv", "code")) == {"ends_mv": -1.25, "code": 17.0}


@pytest.mark.parametrize("text", [
    "ends_mv = -1.25\nends_mv = -1.30\ncode = 17\n",      # printed twice
    "ends_mv = nan\ncode = 17\n",                          # not finite
    "ends_mv = -1.2.5\ncode = 17\n",                       # garbled
    "ends_mv = -1.25\n",                                   # missing
    "ends_mv = -1.25\ncode = 17\nbench_drift: ngspice exited with 1\n",  # failed run
])
def test_bad_logs_fail(tmp_path, text):
    with pytest.raises(KeyError):
        command_log.read_figures(write(tmp_path, text), ("ends_mv", "code"), KeyError)


def test_missing_log_fails(tmp_path):
    with pytest.raises(ValueError):
        command_log.read_figures(tmp_path / "none.log", ("code",))
