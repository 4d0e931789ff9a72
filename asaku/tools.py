"""Outside tools run in a folder of their own, with their output kept beside them."""

import subprocess
from pathlib import Path


def call(command, folder, log, timeout, error, env=None):
    """Runs command in folder and writes its output to folder/log. Raises error on a missing tool or a time-out."""
    try:
        done = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise error(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise error(f"{folder}: {command[0]} did not finish in {timeout} s") from None
    (Path(folder) / log).write_text(done.stdout + done.stderr)
    return done
