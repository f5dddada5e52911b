"""Trim code selection on a known current table"""

import pytest

from sadie import trim
from sadie.density import MeasureError


def table(scale):
    # 0.5 % steps about a mid code that would give 600 nA times scale
    return {code: (600e-9 * scale * (1 + 0.005 * (code - 16)), 598e-9 * scale * (1 + 0.005 * (code - 16)))
            for code in range(32)}


def test_mid_code_when_nominal():
    assert trim.choose(table(1.0)) == 16


def test_low_reference_takes_a_higher_code():
    # 3 % low needs six or seven steps up, and seven lands nearer
    assert trim.choose(table(0.97)) == 23


def test_order_of_the_table_does_not_matter():
    forward = table(1.021)
    backward = dict(reversed(list(forward.items())))
    assert trim.choose(forward) == trim.choose(backward) == 12


def test_bad_table_fails():
    with pytest.raises(MeasureError):
        trim.choose({})
    with pytest.raises(MeasureError):
        trim.choose({16: (600e-9, -600e-9)})


def write_log(folder, scale, codes=range(32)):
    lines = []
    for code, (source, sink) in table(scale).items():
        if code in codes:
            lines.append(f"isrc_{code} = {source * 1e9:.3f}")
            lines.append(f"isink_{code} = {sink * 1e9:.3f}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_reach_reports_the_residual_of_the_chosen_code(tmp_path, monkeypatch, capsys):
    print("residual of a 3 % low sample at its own code", flush=True)
    from sadie import choose_trim
    write_log(tmp_path, 0.97)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert choose_trim.reach() == 0
    out = capsys.readouterr().out
    assert "reach_code = 23" in out
    # code 23 gives (600 + 598) / 2 * 0.97 * 1.035 nA
    expected = 100 * abs(599e-9 * 0.97 * 1.035 - 600e-9) / 600e-9
    assert f"reach_pct = {expected:.4f}" in out


def test_reach_fails_on_a_short_or_missing_log(tmp_path, monkeypatch):
    print("truncated and missing trim logs", flush=True)
    from sadie import choose_trim
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert choose_trim.reach() == 1
    write_log(tmp_path, 1.0, codes=range(20))
    assert choose_trim.reach() == 1
