#!/usr/bin/env python3
"""CPU time of every process that runs in a folder under FOLDER while a command runs.

    python3 scripts/cpu_monitor.py OUT.tsv FOLDER -- COMMAND...

The command's own exit status is returned. Each process is read from /proc once a second
(utime plus stime); the last reading of each is
kept, so a process loses at most its last second.
"""

import os
import subprocess
import sys
import time
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")
ROOT = Path(__file__).resolve().parents[1]
INTERVAL = 1.0
LIMIT = 4 * 3600  # readings, one a second: four hours


def reading(pid, under):
    """(command, cwd, cpu seconds) of one process, or None once it is gone or not ours."""
    try:
        cwd = os.readlink(f"/proc/{pid}/cwd")
        stat = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return None
    if not (cwd + "/").startswith(under):
        return None
    name = stat[stat.index("(") + 1:stat.rindex(")")]
    fields = stat[stat.rindex(")") + 2:].split()
    # utime and stime are fields 14 and 15 of the stat line, 12 and 13 after the name
    return name, cwd, (int(fields[11]) + int(fields[12])) / TICK


def main(arguments):
    if len(arguments) < 4 or arguments[2] != "--":
        print("usage: cpu_monitor.py OUT.tsv FOLDER -- COMMAND...", file=sys.stderr)
        return 2
    out, under, command = Path(arguments[0]), str(Path(arguments[1]).resolve()) + "/", arguments[3:]
    seen = {}
    child = subprocess.Popen(command)
    for _ in range(LIMIT):
        for entry in Path("/proc").iterdir():
            if entry.name.isdigit() and int(entry.name) != child.pid:
                found = reading(int(entry.name), under)
                if found:
                    seen[int(entry.name)] = found
        if child.poll() is not None:
            break
        time.sleep(INTERVAL)
    else:
        child.terminate()
        print(f"cpu_monitor: the command ran past {LIMIT} readings and was stopped", file=sys.stderr)
        child.wait()
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    rows = [f"{pid}\t{name}\t{Path(cwd).relative_to(ROOT)}\t{cpu:.2f}" for pid, (name, cwd, cpu) in sorted(seen.items())]
    out.write_text("pid\tcommand\tfolder\tcpu_s\n" + "\n".join(rows) + "\n")
    return child.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
