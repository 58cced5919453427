"""Wiring capacitance of paired nets"""

import math

from lufoc.check.common import CheckError, Verdict

SHARE = 0.05              # of the larger total, between the totals of a pair
FLOOR = 2.0               # fF, the least limit between the totals of a pair
COUPLING = 1.0            # fF, between the couplings of a pair to one switching net


def femtofarads(value, digits=1):
    return f"{value:.{digits}f} fF"


def figure(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise CheckError(f"{what}: {value!r} is no capacitance")
    return float(value)


def judge(first, second, totals, couplings):
    """The verdict of the pair (first, second) from each net's total and its couplings, all in fF.

    totals is (first's total, second's total), and couplings is
    {switching net: (first's coupling, second's coupling)}.
    """
    name = f"pair {first}/{second}"
    one, other = (figure(value, f"{name}: total of {net}") for value, net in zip(totals, (first, second)))
    for net, value in ((first, one), (second, other)):
        if value == 0:
            raise CheckError(f"{name}: {net} holds no wiring capacitance, so the pair cannot be judged")
    difference = abs(one - other)
    limit = max(SHARE * max(one, other), FLOOR)
    summary = (f"{first} {femtofarads(one)}, {second} {femtofarads(other)}, difference {femtofarads(difference)}, "
               f"limit {femtofarads(limit)}")
    faults = []
    if difference > limit:
        faults.append(f"total: {first} and {second} differ by {femtofarads(difference)}, more than "
                      f"{femtofarads(limit)}")
    for switching, values in couplings.items():
        near, far = (figure(value, f"{name}: coupling to {switching}") for value in values)
        apart = abs(near - far)
        words = (f"to {switching} {first} {femtofarads(near, 2)}, {second} {femtofarads(far, 2)}, "
                 f"difference {femtofarads(apart, 2)}, limit {femtofarads(COUPLING, 2)}")
        summary += f"; coupling {words}"
        if apart > COUPLING:
            faults.append(f"coupling: {words}")
    return Verdict(name, summary, faults)
