"""Copies of the project for tests"""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True)
    if result.returncode:
        message = result.stderr.decode(errors="replace").strip()
        raise RuntimeError(f"git {' '.join(arguments)} failed in {ROOT}: {message}")
    return result.stdout


def checkout_root():
    # Refuse a tree that is not a checkout of its own, because git would list nothing or a parent's files
    top = Path(git("rev-parse", "--show-toplevel").decode().strip()).resolve()
    if top != ROOT:
        raise RuntimeError(f"{ROOT} is not the top of a git checkout (git answers {top})")
    return top


def tracked_files():
    checkout_root()
    names = [name for name in git("ls-files", "--cached", "-z").decode().split("\0") if name]
    if not names:
        raise RuntimeError(f"git tracks no file in {ROOT}")
    return names


def copy_project(target):
    """Copy every tracked file as it stands in the work tree, without build/ or untracked files."""
    # Keep the work tree's edits, because these tests also run before a commit. Leave untracked files
    # out to avoid a pass that rests on a file that the commit would lack.
    target = Path(target)
    copied = 0
    for name in tracked_files():
        source = ROOT / name

        # Skip tracked files deleted from the work tree
        if not source.is_file():
            continue
        destination = target / name
        destination.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, destination)
        copied += 1
    if not copied:
        raise RuntimeError(f"no tracked file of {ROOT} is in the work tree")
    return target


def copy_commit(target, revision="HEAD"):
    """Extract the files of one commit, whatever the work tree holds."""
    target = Path(target)
    checkout_root()
    target.mkdir(parents=True, exist_ok=True)
    archive = git("archive", "--format=tar", revision)
    subprocess.run(["tar", "-x", "-C", str(target)], input=archive, check=True)
    if not any(target.iterdir()):
        raise RuntimeError(f"{revision} of {ROOT} extracted to nothing in {target}")
    return target
