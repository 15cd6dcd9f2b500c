"""Runs one figure script of tools/ and reads the "name = value" lines that it prints."""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)


def case(name):
    return os.path.join(HERE, "cases", name)


def run(script, *arguments):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", script), *arguments],
                            capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return result.returncode, values, result.stderr


def figures(script, *arguments):
    code, values, errors = run(script, *arguments)
    assert code == 0, errors
    return values
