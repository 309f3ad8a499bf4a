"""Shared by the Python tests: each case prints PASS or FAIL with its name."""
import pathlib
import sys
import traceback

ROOT = pathlib.Path(__file__).resolve().parent.parent


def case(name, function):
    try:
        function()
    except AssertionError as error:
        print(f"FAIL {name}: {error}")
    except Exception:
        reason = traceback.format_exc().strip().splitlines()[-1]
        print(f"FAIL {name}: {reason}")
    else:
        print(f"PASS {name}")
    sys.stdout.flush()
