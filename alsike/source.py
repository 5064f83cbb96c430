"""The commit that a generated file was made on."""

import subprocess
from pathlib import Path


def commit(root, paths=()):
    """The short hash of HEAD in root, marked when any of paths (all by default) has uncommitted changes."""
    def git(*arguments):
        done = subprocess.run(["git", *arguments], cwd=Path(root), capture_output=True, text=True)
        if done.returncode != 0:
            raise RuntimeError(f"git {' '.join(arguments)} failed in {root}: {done.stderr.strip()}")
        return done.stdout.strip()

    head = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no", "--", *paths)
    return f"{head} with uncommitted changes" if changed else head
