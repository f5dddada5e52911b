"""The shortest valid SETTLE of a corner from the wake_hot run folders"""

import pytest

from sadie import wake_settle


def write_case(root, corner, case, recharges):
    folder = root / corner / "spec" / "wake_hot" / case
    folder.mkdir(parents=True)
    lines = [f"settle {k:3d} recharge_na {v:9.3f}" for k, v in recharges.items()]
    (folder / "post.log").write_text("hold_recharge_na = 0\n" + "\n".join(lines) + "\n")


def test_every_case_must_stay_valid_from_the_setting_on(tmp_path):
    write_case(tmp_path, "tt", "a", {12: -25.0, 13: -19.0, 14: -17.0, 15: -15.0})
    write_case(tmp_path, "tt", "b", {12: 20.0, 13: 17.0, 14: 18.5, 15: 16.0})
    rows = wake_settle.summary(tmp_path, ["tt"], 2)
    assert rows == ["tt: SETTLE 15 (160 us), 2 cases, worst +16.0 nA (b)"]


def test_no_valid_setting_names_the_worst_case(tmp_path):
    write_case(tmp_path, "ss", "a", {12: -40.0, 19: -21.0})
    write_case(tmp_path, "ss", "b", {12: -5.0, 19: -2.0})
    assert wake_settle.summary(tmp_path, ["ss"], 2) == ["ss: no SETTLE up to 19, 2 cases, worst -21.0 nA at 19 (a)"]


def test_a_log_without_settle_lines_is_an_error(tmp_path):
    folder = tmp_path / "tt" / "spec" / "wake_hot" / "a"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("hold_recharge_na = 0\n")
    with pytest.raises(ValueError):
        wake_settle.summary(tmp_path, ["tt"], 1)


def test_a_run_without_its_post_log_is_an_error(tmp_path):
    write_case(tmp_path, "tt", "a", {12: 1.0})
    (tmp_path / "tt" / "spec" / "wake_hot" / "b").mkdir()
    with pytest.raises(ValueError):
        wake_settle.summary(tmp_path, ["tt"], 2)


def test_a_missing_folder_or_run_is_an_error(tmp_path):
    write_case(tmp_path, "tt", "a", {12: 1.0})
    with pytest.raises(ValueError):
        wake_settle.summary(tmp_path, ["tt", "ff"], 1)
    with pytest.raises(ValueError):
        wake_settle.summary(tmp_path, ["tt"], 2)
