import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
sys.path.insert(0, ROOT)


class Result:
    def __init__(self, done):
        self.code = done.returncode
        self.out = done.stdout
        self.err = done.stderr
        self.figures = {}
        for line in done.stdout.splitlines():
            name, equals, value = line.partition(" = ")
            if equals:
                self.figures[name.strip()] = float(value)


@pytest.fixture
def rfmeas():
    """Run python3 -m rfmeas from the project root, as a bench's post does."""
    def call(*arguments, env=None):
        environment = {key: value for key, value in os.environ.items()
                       if not key.startswith("SIGNOFF_")}
        environment.update(env or {})
        done = subprocess.run([sys.executable, "-m", "rfmeas", *map(str, arguments)],
                              cwd=ROOT, capture_output=True, text=True, env=environment,
                              timeout=60)
        return Result(done)
    return call
