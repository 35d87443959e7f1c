import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "mismatch"))
import provenance  # noqa: E402
import report  # noqa: E402


def repository(path):
    def git(*args):
        subprocess.run(["git", "-C", str(path), *args], check=True, capture_output=True)

    path.mkdir()
    git("init", "-q")
    git("config", "user.email", "ci@localhost")
    git("config", "user.name", "ci")
    (path / "deck.sp").write_text("title\n.end\n")
    git("add", "deck.sp")
    git("commit", "-q", "-m", "deck")
    head = subprocess.run(["git", "-C", str(path), "rev-parse", "--short=7", "HEAD"], capture_output=True,
                          text=True, check=True).stdout.strip()
    return head


def test_clean_tree_names_its_commit(tmp_path):
    head = repository(tmp_path / "repo")
    assert provenance.clean_commit(tmp_path / "repo") == head
    assert len(head) == 7


def test_changed_or_new_file_is_refused(tmp_path):
    repository(tmp_path / "repo")
    (tmp_path / "repo" / "deck.sp").write_text("title\nR1 a 0 1k\n.end\n")
    with pytest.raises(provenance.DirtyTree, match="deck.sp"):
        provenance.clean_commit(tmp_path / "repo")
    repository(tmp_path / "other")
    (tmp_path / "other" / "new.sp").write_text("title\n.end\n")
    with pytest.raises(provenance.DirtyTree, match="new.sp"):
        provenance.clean_commit(tmp_path / "other")


def test_no_repository_is_refused(tmp_path):
    with pytest.raises(provenance.DirtyTree):
        provenance.clean_commit(tmp_path)


def test_mismatch_report_refuses_a_dirty_tree(tmp_path, monkeypatch):
    repository(tmp_path / "repo")
    (tmp_path / "repo" / "new.sp").write_text("title\n.end\n")
    monkeypatch.setattr(report, "ROOT", tmp_path / "repo")
    code = report.main(["--no-run", "--out", str(tmp_path), "--doc", str(tmp_path / "m.md"),
                        "--plot", str(tmp_path / "m.png")])
    assert code == 1
    assert not (tmp_path / "m.md").exists()
