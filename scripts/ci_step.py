"""Timed CI step"""

import json
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

RECORDS = Path("build/ci_steps.jsonl")
USAGE = "usage: python3 scripts/ci_step.py NAME COMMAND [ARGUMENT...]"


def child_core_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def usable_cores():
    """Cores this process may run on."""
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()


def git(*arguments):
    try:
        result = subprocess.run(["git", *arguments], capture_output=True, text=True)
    except OSError:
        return None
    return result.stdout.strip() if result.returncode == 0 else None


def main(arguments):
    if len(arguments) < 2:
        print(USAGE, file=sys.stderr)
        return 2
    name, command = arguments[0], arguments[1:]

    # Run the step, counting the processor time of all it waited for
    before = child_core_seconds()
    started = time.monotonic()
    try:
        status = subprocess.run(command).returncode
    except OSError as error:
        print(f"step {name}: cannot start {command[0]}: {error}", file=sys.stderr)
        status = 127
    wall = time.monotonic() - started
    core = child_core_seconds() - before

    # Record it, then pass its status on
    record = {"step": name, "core_seconds": round(core, 2), "wall_seconds": round(wall, 2),
              "status": status, "commit": git("rev-parse", "HEAD") or "unknown",
              "changed_files": len((git("status", "--porcelain", "--untracked-files=no") or "").splitlines()),
              "cores": usable_cores(), "machine_cores": os.cpu_count(),
              "command": " ".join(command)}
    RECORDS.parent.mkdir(parents=True, exist_ok=True)
    with RECORDS.open("a") as records:
        records.write(json.dumps(record) + "\n")

    # Write the summary to stderr, so that a step piped through tee keeps its own last line
    print(f"step {name}: {core:.1f} core-s, {wall:.1f} s wall, exit status {status}", file=sys.stderr, flush=True)
    return status if status >= 0 else 128 - status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
