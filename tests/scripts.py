# Script runner for the tests

import subprocess
import sys


def run(script, *arguments, env=None, figures_only=True):
    # Print the command first, so that a failing test shows what it ran
    command = [sys.executable, str(script), *map(str, arguments)]
    print(" ".join(command[1:]), flush=True)
    result = subprocess.run(command, capture_output=True, text=True, env=env, timeout=60)

    # Read each 'name = value' line; with figures_only, any other line is an error
    figures = {}
    for line in result.stdout.splitlines():
        if " = " not in line and not figures_only:
            continue
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stdout, result.stderr
