"""Position of a die along the ring axis"""

from dataclasses import dataclass

from .ring import RingError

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


def position(period, rings):
    """k, the position a along the ring axis and the calibration corner of a die's period.

    A period past 1.1 of the way to the ring of the calibration section on its side,
    or on a side with no ring, is refused with the accepted range in picoseconds."""
    if "mos_tt" not in rings:
        raise RingError("the scale needs the ring at mos_tt")
    typical = rings["mos_tt"]
    for die, ring in rings.items():
        if not ring.same_ring(typical):
            raise RingError(f"the ring of {die} ({ring.stages} stages of {ring.cell}, {ring.wire:g} F of wire) "
                            f"differs from the ring of mos_tt ({typical.stages} stages of {typical.cell}, "
                            f"{typical.wire:g} F of wire)")
    factor = period / typical.period
    section = "mos_ss" if factor >= 1 else "mos_ff"
    low, high = accepted_range(rings)
    accepted = f"the accepted range is {low * 1e12:.1f} ps to {high * 1e12:.1f} ps"
    if section not in rings:
        raise RingError(f"period {period * 1e12:.6g} ps needs the ring at {section}, which is not given; {accepted}")
    calibrated = rings[section].period / typical.period
    if (calibrated - 1) * (factor - 1) < 0 or calibrated == 1:
        raise RingError(f"the ring at {section} ({rings[section].period * 1e12:.6g} ps) is not on the {section} side "
                        f"of mos_tt ({typical.period * 1e12:.6g} ps)")
    along = (factor - 1) / (calibrated - 1)
    if along > LIMIT:
        raise RingError(f"period {period * 1e12:.6g} ps is {along:.3g} of the way to {section}, past {LIMIT}; {accepted}")
    return Position(period, factor, along, section, CALIBRATION[section])
