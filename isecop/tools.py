import re
import subprocess
from pathlib import Path

# Icarus prints these for $fatal and for run-time errors, sometimes with exit status 0
REFUSED = re.compile(r"^(FATAL|ERROR)\b", re.MULTILINE)
LOG_TAIL = 40


def run(command, log, error):
    try:
        result = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise error(f"{command[0]} is not installed") from None
    Path(log).write_text(result.stdout)
    if result.returncode != 0 or REFUSED.search(result.stdout):
        tail = "\n".join(result.stdout.splitlines()[-LOG_TAIL:])
        raise error(f"{command[0]} exited with status {result.returncode} (log {log}):\n{tail}")
    return result.stdout
