import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def dry_run(patch, root=ROOT):
    return subprocess.run(["patch", "--dry-run", "--batch", "--forward", "-p1", "-d", str(root), "-i", str(patch)],
                          capture_output=True, text=True)


def says_deliberate(patch):
    return "deliberate test bug" in " ".join(Path(patch).read_text().splitlines()[:3]).lower()


def test_faults_folder_holds_patches():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda patch: patch.name)
def test_patch_applies_to_the_repository(patch):
    done = dry_run(patch)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("patch", PATCHES, ids=lambda patch: patch.name)
def test_patch_says_it_is_a_deliberate_test_bug(patch):
    assert says_deliberate(patch)


def test_every_patch_is_planted_by_signoff():
    with (ROOT / "signoff" / "por.toml").open("rb") as file:
        planted = {entry["patch"] for entry in tomllib.load(file).get("fault", []) if "patch" in entry}
    assert {patch.relative_to(ROOT).as_posix() for patch in PATCHES} <= planted
    assert all((ROOT / name).is_file() for name in planted)


# the two tests above against patches that must fail them

def test_stale_patch_fails_the_dry_run(tmp_path):
    patch = ROOT / "tests" / "faults" / "cut_spacing.patch"
    stale = tmp_path / "stale.patch"
    stale.write_text(patch.read_text().replace("    # place units\n", "    # place the units\n"))
    assert stale.read_text() != patch.read_text()
    assert dry_run(stale).returncode != 0


def test_patch_without_the_words_is_refused(tmp_path):
    patch = ROOT / "tests" / "faults" / "cut_spacing.patch"
    unmarked = tmp_path / "unmarked.patch"
    unmarked.write_text("\n".join(line for line in patch.read_text().splitlines() if "eliberate" not in line) + "\n")
    assert dry_run(unmarked).returncode == 0
    assert not says_deliberate(unmarked)
