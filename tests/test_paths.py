"""Where the specification's text is found: beside the project (or a folder above it), else
beside the folder a clone was made from (a CI clone in a temporary folder); a miss returns a
path that does not exist, so every check reading it fails."""
import subprocess

import pytest

from capshare import paths

REL = ("shared", "specification", "capshare-specification.md")


def _spec_beside(folder):
    f = folder.joinpath(*REL)
    f.parent.mkdir(parents=True)
    f.write_text("text\n")
    return f


def _git(*args, cwd):
    subprocess.run(["git", *args], cwd=cwd, check=True, capture_output=True)


@pytest.fixture(autouse=True)
def _no_env(monkeypatch):
    monkeypatch.delenv("CAPSHARE_SPEC_MD", raising=False)


def test_text_beside_the_project_or_a_folder_above(tmp_path):
    f = _spec_beside(tmp_path / "a")
    assert paths._find_spec_md(tmp_path / "a" / "proj") == f
    assert paths._find_spec_md(tmp_path / "a" / "x" / "y" / "proj") == f


def test_text_beside_the_folder_the_clone_was_made_from(tmp_path):
    f = _spec_beside(tmp_path / "work")
    src = tmp_path / "work" / "main"
    src.mkdir()
    _git("init", "-q", cwd=src)
    clone = tmp_path / "tmpdir" / "p"
    _git("clone", "-q", str(src), str(clone), cwd=tmp_path)
    assert paths._find_spec_md(clone) == f


def test_a_miss_returns_a_path_that_does_not_exist(tmp_path):
    src = tmp_path / "nowhere" / "main"
    src.mkdir(parents=True)
    _git("init", "-q", cwd=src)
    clone = tmp_path / "tmpdir" / "p"
    _git("clone", "-q", str(src), str(clone), cwd=tmp_path)
    got = paths._find_spec_md(clone)
    assert not got.exists() and got == clone.parent.joinpath(*REL)


@pytest.mark.parametrize("url", ["https://example.org/nokit/capshare.git", "host:capshare.git", ""])
def test_a_remote_on_another_host_or_garbled_is_no_folder(tmp_path, url):
    root = tmp_path / "p"
    (root / ".git").mkdir(parents=True)
    (root / ".git" / "config").write_text(f'[remote "origin"]\n\turl = {url}\n')
    assert paths._origin_dir(root) is None


def test_the_environment_names_the_text_first(tmp_path, monkeypatch):
    _spec_beside(tmp_path)
    monkeypatch.setenv("CAPSHARE_SPEC_MD", str(tmp_path / "elsewhere.md"))
    assert paths._find_spec_md(tmp_path / "p") == tmp_path / "elsewhere.md"
