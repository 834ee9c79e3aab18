#==============================================================================
# common.py  Common-mode level of each loop at a held code
#==============================================================================
"""Common-mode errors of the four loops, read from a bench log.

The deck prints one line 'cm_LOOP_mv = X' for each loop: the mean of the
loop's two nodes less the loop's own reference (vcm for the filter nodes,
mid for the replica), in mV. A collapsed node sits hundreds of mV off, a
loop's static error about 20 mV at most.
"""

import math
import re

from benches.measure import MeasureError

# loop: positive node, negative node, reference
LOOPS = {
    "n1":  ("xanalog.n1p", "xanalog.n1n", "vcm"),
    "n2":  ("xanalog.n2p", "xanalog.n2n", "vcm"),
    "n3":  ("outp", "outn", "vcm"),
    "rep": ("xanalog.rep_p", "xanalog.rep_n", "xanalog.mid"),
}


def deck_lines(index=None):
    """ngspice lines that print each loop's error, at one point of a
    transient's plot or, with no index, at an operating point."""
    at = "" if index is None else f"[{index}]"
    lines = []
    for loop, (positive, negative, reference) in LOOPS.items():
        lines.append(f"let cm_{loop}_mv = ((v({positive}){at} + v({negative}){at})/2"
                     f" - v({reference}){at})*1e3")
        lines.append(f'echo "cm_{loop}_mv = $&cm_{loop}_mv"')
    return "\n".join(lines)


def errors(log):
    """Error of each loop in mV, from exactly one printed line per loop."""
    found = {}
    for loop in LOOPS:
        lines = re.findall(rf"(?m)^cm_{loop}_mv\s*=\s*(.*?)\s*$", log)
        if len(lines) != 1:
            raise MeasureError(f"{len(lines)} lines of cm_{loop}_mv in the log, one expected")
        try:
            value = float(lines[0])
        except ValueError:
            raise MeasureError(f"cm_{loop}_mv is not a number: {lines[0]!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"cm_{loop}_mv is {value}")
        found[loop] = value
    return found


def worst(found):
    """The loop furthest from its reference, and that distance in mV."""
    if not found:
        raise MeasureError("no common-mode levels")
    loop = max(found, key=lambda name: abs(found[name]))
    return loop, abs(found[loop])
