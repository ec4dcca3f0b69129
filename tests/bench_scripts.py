"""Bench scripts of benches/, loaded as modules or run as signoff runs them, for their tests."""

import importlib.util
import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def load(name, module_name=None):
    spec = importlib.util.spec_from_file_location(module_name or name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run(name, folder, vdd=1.2):
    """The script run on a run folder at a supply, with nothing else in its environment."""
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(BENCHES / f"{name}.py")], capture_output=True, text=True, env=env,
                          cwd=BENCHES.parent)
