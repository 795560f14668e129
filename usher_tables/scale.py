"""Position of a die along the ring axis"""

import math
from dataclasses import dataclass

from .ring import RingError, parse_time

LIMIT = 1.1
CALIBRATION = {"mos_ss": "cal_ss", "mos_ff": "cal_ff"}


@dataclass
class Position:
    period: float  # s
    factor: float  # k
    position: float  # a
    section: str  # kit section on the die's side
    calibration: str  # corner of the calibration tables

    def text(self):
        return (f"period {self.period * 1e12:.6g} ps, k = {self.factor:.6g}, a = {self.position:.6g}, "
                f"calibrated at {self.calibration} ({self.section})")


def accepted_range(rings):
    """Least and greatest period in seconds, from the rings of mos_tt and of the sections on either side."""
    typical = rings["mos_tt"].period
    low = typical + LIMIT * (rings["mos_ff"].period - typical) if "mos_ff" in rings else typical
    high = typical + LIMIT * (rings["mos_ss"].period - typical) if "mos_ss" in rings else typical
    return low, high


def along(period, rings):
    """The section on the period's side and the position a towards it, None where that ring is not given."""
    typical = rings["mos_tt"].period
    section = "mos_ss" if period >= typical else "mos_ff"
    if section not in rings:
        return section, None
    return section, (period / typical - 1) / (rings[section].period / typical - 1)


def printed_range(rings):
    """The accepted range as printed, in ps to 0.1 ps.

    Each end is rounded inward and moved in further while the scale refuses it as read back
    from its text, so a period copied from the message is accepted."""
    def accepted(tenths):
        where = along(parse_time(f"{tenths / 10:.1f}ps"), rings)[1]
        return where is not None and where <= LIMIT

    low, high = accepted_range(rings)
    lowest, highest = math.floor(low * 1e13), math.ceil(high * 1e13)
    while lowest <= highest and not accepted(lowest):
        lowest += 1
    while highest >= lowest and not accepted(highest):
        highest -= 1
    if lowest > highest:
        return "no period is accepted without the ring at mos_ss or mos_ff"
    return f"the accepted range is {lowest / 10:.1f} ps to {highest / 10:.1f} ps"


def position(period, rings):
    """k, the position a along the ring axis and the calibration corner of a die's period.

    A period past 1.1 of the way to the ring of the calibration section on its side,
    or on a side with no ring, is refused with the accepted range in picoseconds."""
    if "mos_tt" not in rings:
        raise RingError("the scale needs the ring at mos_tt; simulate it with usher ring --die mos_tt "
                        "(make build/ring/mos_tt.txt)")
    typical = rings["mos_tt"]
    for die, ring in rings.items():
        if not ring.same_ring(typical):
            raise RingError(f"the ring of {die} ({ring.stages} stages of {ring.cell}, {ring.wire:g} F of wire) "
                            f"differs from the ring of mos_tt ({typical.stages} stages of {typical.cell}, "
                            f"{typical.wire:g} F of wire)")

    # check that each calibration ring lies on its own side of mos_tt
    for section, sign in (("mos_ss", 1), ("mos_ff", -1)):
        if section in rings and not (rings[section].period - typical.period) * sign > 0:
            raise RingError(f"the ring at {section} ({rings[section].period * 1e12:.6g} ps) is not on the {section} "
                            f"side of mos_tt ({typical.period * 1e12:.6g} ps)")

    section, where = along(period, rings)
    if where is None:
        raise RingError(f"period {period * 1e12:.6g} ps needs the ring at {section} and the corner "
                        f"{CALIBRATION[section]}; simulate the ring with usher ring --die {section} "
                        f"(make build/ring/{section}.txt) and build {CALIBRATION[section]} with "
                        f"make CORNER={CALIBRATION[section]} all; {printed_range(rings)}")
    if where > LIMIT:
        # show a position a hair past the limit with the digits that set it apart
        digits = next((count for count in range(3, 18) if float(f"{where:.{count}g}") > LIMIT), 17)
        raise RingError(f"period {period * 1e12:.6g} ps is {where:.{digits}g} of the way to {section}, past {LIMIT}; "
                        f"{printed_range(rings)}")
    return Position(period, period / typical.period, where, section, CALIBRATION[section])
