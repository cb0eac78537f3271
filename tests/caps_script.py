"""Runs a capacitance reader of layout/ as CI does and reads the figures it prints."""

import os
import subprocess
import sys

LAYOUT = os.path.join(os.path.dirname(__file__), "..", "layout")


def run_reader(script, args, env=None):
    result = subprocess.run([sys.executable, os.path.join(LAYOUT, script), *args], capture_output=True,
                            text=True, env=env)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures
