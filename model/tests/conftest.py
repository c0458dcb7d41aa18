"""pytest for the model: run from the project's root as `python -m pytest -q model/tests`."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

# figures the tests measure and print at the end (finding R12: the pytest prints the ideal ceiling)
FIGURES = {}


def pytest_terminal_summary(terminalreporter):
    if FIGURES:
        terminalreporter.write_sep("-", "model figures")
        for name, value in FIGURES.items():
            terminalreporter.write_line(f"{name} = {value}")
