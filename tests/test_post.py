"""Post scripts of the duty-cycle benches"""

from sadie import post


def test_missing_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for bench in ("sequence_first", "sequence"):
        print(f"post {bench} in an empty run folder")
        assert post.main([bench]) == 1
    assert "missing" in capsys.readouterr().err


def test_unknown_bench_is_refused(capsys):
    assert post.main(["nobench"]) == 2
    assert "usage" in capsys.readouterr().err


def test_first_driven_skips_the_release_spike():
    # a 5 ns spike right after release, then the pin ramps to the cell current from 2 to 3 us
    import numpy as np
    from sadie import post
    time = np.array([0.0, 1e-8, 1.2e-8, 1.7e-8, 2e-8, 2e-6, 3e-6, 10e-6])
    current = np.array([0.0, 0.0, 600e-9, 0.0, 0.0, 0.0, 500e-9, 500e-9])
    driven = post.first_driven(time, current, 500e-9, 1e-8)
    assert abs(driven - (2.5e-6 - 1e-8)) < 2e-8
