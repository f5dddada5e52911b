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
