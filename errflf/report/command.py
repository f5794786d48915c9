# -----------------------------------------------------------------------------
# command.py  The command line shared by the report writers
# -----------------------------------------------------------------------------
from __future__ import annotations

import argparse
import os
import sys
from collections.abc import Callable
from pathlib import Path

Arguments = Callable[[argparse.ArgumentParser], None]
Writer    = Callable[[argparse.Namespace], str]


def cores() -> int:
    """The cores this process may run on, which a taskset narrows."""
    return len(os.sched_getaffinity(0)) or 1


def add_run(parser: argparse.ArgumentParser, folder: bool = True) -> None:
    """The sign-off folder that a report reads, and the run and commit that it names."""
    if folder:
        parser.add_argument("folder", type=Path, help="the sign-off folder, build/signoff/flf3")
    parser.add_argument("--run", required=True, help="the run's name in the report")
    parser.add_argument("--commit", required=True)


def add_workers(parser: argparse.ArgumentParser) -> None:
    parser.add_argument("--workers", type=int, default=cores())


def main(module: str, arguments: Arguments, write: Writer, errors: tuple[type[Exception], ...],
         argv: list[str] | None = None) -> int:
    """Read the arguments, write the report and print what the writer returns. An expected
    error prints one line naming the module and gives exit status 1."""
    parser = argparse.ArgumentParser(prog=f"python3 -m {module}")
    arguments(parser)
    args = parser.parse_args(argv)
    try:
        said = write(args)
    except errors as error:
        print(f"{module}: {error}", file=sys.stderr)
        return 1
    if said:
        print(said)
    return 0
