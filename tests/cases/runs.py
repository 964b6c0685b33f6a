"""Shared steps of the tests that run a bench's post script on a written folder."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def rewrite(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def post(bench, folder, *arguments):
    """benches/post.py for the bench, with SIGNOFF_DIR set to the folder, or unset for None."""
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    names = [bench] if bench else []
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), *names, *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)
