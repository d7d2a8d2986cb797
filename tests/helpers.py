import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_module(module, *arguments, signoff_dir=None):
    """Run one of the project's command lines as signoff's post step would."""
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
