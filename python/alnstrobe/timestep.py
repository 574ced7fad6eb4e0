# ---------------------------------------------------------------------------
# timestep.py    transient settings for absolute strobe timing
# ---------------------------------------------------------------------------
"""Time-step settings of every transient whose absolute strobe timing
matters: the lane, the warmed anchor run of the strobe sweep and the bias
wake runs. REFERENCE is the finer run that the lane's error is judged
against.
"""

import math
from typing import NamedTuple


class TimeStep(NamedTuple):
    step: float
    limit: float
    options: tuple = ()

    def tran(self, stop):
        """The tran line of a run to `stop`."""
        return f"tran {self.step:.4g} {stop:.6e} 0 {self.limit:.4g}"

    def lines(self, stop):
        """Option lines and the tran line, for a .control block."""
        return [f"option {option}" for option in self.options] + [self.tran(stop)]


# A 5.5 ps limit holds the strobe delay within 1.63 ps of the 2.5 ps
# reference at every corner and at codes 0, 32 and 63, with 8% fewer time
# points than 5 ps. A 6 ps limit misses by 0.03 ps at fast code 0, and
# trtol, chgtol or gear at a looser limit cost more time points for the same
# error.
TIMING    = TimeStep(step=5e-12, limit=5.5e-12)
REFERENCE = TimeStep(step=2.5e-12, limit=2.5e-12)


class TimeStepError(ValueError):
    """Two runs whose strobe delays cannot be compared."""


# A larger difference means that the two runs timed different edges
SAME_EDGE = 0.25e-9


def timestep_error(timed, reference):
    """Larger magnitude of the clk and clkb delay differences of a run on
    TIMING and the same run on REFERENCE, and the two signed differences.
    Each run gives its delays as the fields clk and clkb (s)."""
    differences = []
    for run, name in ((timed, "timed"), (reference, "reference")):
        for field in ("clk", "clkb"):
            value = getattr(run, field, None)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value <= 0:
                raise TimeStepError(f"the {name} run's {field} delay is {value!r}, "
                                    "not a positive number")
        if run.clkb <= run.clk:
            raise TimeStepError(f"the {name} run's clkb rise ({run.clkb * 1e12:.1f} ps) does "
                                f"not follow its clk rise ({run.clk * 1e12:.1f} ps)")
    for field in ("clk", "clkb"):
        difference = getattr(timed, field) - getattr(reference, field)
        if abs(difference) > SAME_EDGE:
            raise TimeStepError(f"{field} differs by {difference * 1e12:.0f} ps, so the runs "
                                "timed different edges")
        differences.append(difference)
    return max(abs(value) for value in differences), tuple(differences)
