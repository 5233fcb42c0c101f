"""Provenance of generated files"""

import subprocess

from healq.measure import MeasureError


def git(root, *arguments):
    """Output of a git command in root, with its leading blanks kept for porcelain status lines."""
    done = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
    return done.stdout.rstrip("\n")


def local_changes(root, paths):
    """Paths under paths that differ from the commit."""
    return [line[3:] for line in git(root, "status", "--porcelain", "--", *paths).splitlines()]
