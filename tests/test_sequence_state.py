"""The sequence bench's starting state against the sources it was generated from"""

from pathlib import Path

from sadie.sequence_state import SOURCES, recorded_digest, source_digest

ROOT = Path(__file__).resolve().parents[1]


def test_state_matches_its_sources():
    # run make sequence-state after any change to the front end, the layout or the sequencer
    assert recorded_digest(ROOT / "benches/sequence_state.spice") == source_digest(ROOT), \
        "benches/sequence_state.spice is stale: run make sequence-state"


def test_comments_leave_the_digest(tmp_path):
    for pattern in SOURCES:
        path = tmp_path / pattern.replace("*", "a")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("x1 a b c\n")
    before = source_digest(tmp_path)
    (tmp_path / "spice/a.spice").write_text("* a new comment\nx1 a b c\n")
    assert source_digest(tmp_path) == before
    (tmp_path / "spice/a.spice").write_text("x1 a b d\n")
    assert source_digest(tmp_path) != before
