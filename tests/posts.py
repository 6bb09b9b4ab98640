"""Running a bench's post script as signoff does, and reading its figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOG_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def run_post(script, *args, folder=None, environment=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    env.pop("SIGNOFF_VDD", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    env.update(environment or {})
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *args],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def log_figures(text):
    """The `name = number` lines of an ngspice log as a dict of floats."""
    figures = {}
    for line in text.splitlines():
        match = LOG_FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures
