"""Keys of signoff/pending, the list of open items."""

import argparse
from pathlib import Path

from . import spice
from .text import read as read_text

PENDING = Path("signoff/pending")


class PendingError(RuntimeError):
    pass


def keys(path=PENDING):
    lines = read_text(path, "pending list", PendingError).splitlines()
    return {line.split()[0] for line in lines if line.strip() and not line.lstrip().startswith("#")}


def verdict(results, listed, prefix):
    """Failing keys that are not listed, and listed keys under prefix that no longer fail or are unknown.

    results maps each key to True where it holds."""
    unlisted = sorted(key for key, holds in results.items() if not holds and key not in listed)
    stale = sorted(key for key in listed if key.startswith(prefix) and results.get(key, True))
    return unlisted, stale


def report(results, listed, prefix, who, path):
    """Prints each failing key that is not listed and each listed key under prefix that holds.
    Returns (unlisted, stale)."""
    unlisted, stale = verdict(results, listed, prefix)
    for key in unlisted:
        print(f"{who}: {key}: fails and is not listed in {path}")
    for key in stale:
        print(f"{who}: {key}: listed in {path} but holds")
    return unlisted, stale


def runner(prog, description, out):
    """Arguments of a module that runs benches and judges them against this list: --design, --out,
    --pending and --jobs."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("--design", default="designs/fgamp.toml")
    parser.add_argument("--out", default=out)
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--jobs", type=spice.jobs, default=2)
    return parser
