"""Logic bench results"""

import re

from healq.measure import MeasureError

RESULT = re.compile(r"^result (\S+) checks=(\d+) missed=(\d+) assertions=(\d+) time_us=([0-9.]+)\s*$")
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)\s*$")
PARTS = re.compile(r"^unknown outputs (\d+), unknown state bits (\d+), judged as their sum\s*$")


def case_result(text, name):
    """Checks, misses and model assertion failures of one case's log."""
    found = [RESULT.match(line) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise MeasureError(f"case {name}: expected one result line, found {len(found)}")
    match = found[0]
    if match.group(1) != name:
        raise MeasureError(f"case {name}: result line names {match.group(1)}")
    checks, missed, assertions = (int(match.group(k)) for k in (2, 3, 4))
    if checks == 0:
        raise MeasureError(f"case {name}: no check ran")
    if missed > checks:
        raise MeasureError(f"case {name}: {missed} misses out of {checks} checks")
    return {"checks": checks, "missed": missed, "assertions": assertions,
            "time_us": float(match.group(5))}


def failures(results):
    """Missed checks plus model assertion failures over every case."""
    if not results:
        raise MeasureError("no logic bench case ran")
    return sum(r["missed"] + r["assertions"] for r in results.values())


def unknown_outputs(text):
    """The reset test's judged count: outputs ever unknown plus state bits ever unknown.

    The test prints both parts and their sum, and a sum that does not match its parts raises.
    """
    found = [UNKNOWN.match(line) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise MeasureError(f"expected one unknown_outputs line, found {len(found)}")
    parts = [PARTS.match(line) for line in text.splitlines()]
    parts = [match for match in parts if match]
    if len(parts) != 1:
        raise MeasureError(f"expected one line with the unknown outputs and state bits, found {len(parts)}")
    total = int(found[0].group(1))
    if total != int(parts[0].group(1)) + int(parts[0].group(2)):
        raise MeasureError(f"unknown_outputs = {total} is not the sum of {parts[0].group(1)} outputs and "
                           f"{parts[0].group(2)} state bits")
    return total
