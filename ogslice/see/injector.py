import math
from dataclasses import dataclass

# ngspice replaces a zero EXP delay by the time step (TD1) or TD1 plus the step (TD2), which
# shifts the pulse and adds one step of width to it; a delay of 1e-30 s stands in for zero.
SMALLEST_DELAY = 1e-30


@dataclass(frozen=True)
class Strike:
    """The double-exponential current I0 (exp(-t/tau_f) - exp(-t/tau_r)) of one particle strike."""

    i0: float
    tau_r: float
    tau_f: float
    delay: float = 0.0

    def __post_init__(self):
        if not self.i0 > 0:
            raise ValueError(f"i0 must be positive, not {self.i0}")
        if not self.tau_r > 0:
            raise ValueError(f"tau_r must be positive, not {self.tau_r}")
        if not self.tau_f > 0:
            raise ValueError(f"tau_f must be positive, not {self.tau_f}")
        if self.tau_r >= self.tau_f:
            raise ValueError(f"tau_r ({self.tau_r}) must be shorter than tau_f ({self.tau_f})")
        if not self.delay >= 0:
            raise ValueError(f"delay must not be negative, not {self.delay}")

    @property
    def alpha(self):
        return self.tau_r / self.tau_f

    @property
    def charge(self):
        return self.i0 * (self.tau_f - self.tau_r)

    @property
    def peak(self):
        alpha = self.alpha
        return self.i0 * (alpha ** (alpha / (1 - alpha)) - alpha ** (1 / (1 - alpha)))

    @property
    def peak_time(self):
        rise = self.tau_r * self.tau_f * math.log(self.tau_f / self.tau_r) / (self.tau_f - self.tau_r)
        return self.delay + rise

    def current(self, t):
        if t < self.delay:
            return 0.0
        elapsed = t - self.delay
        return self.i0 * (math.exp(-elapsed / self.tau_f) - math.exp(-elapsed / self.tau_r))

    def source_line(self, name, node, polarity, supply="VDD", ground="VSS"):
        """The ngspice current source of this strike at `node`, for an n+ ("n") or p+ ("p") drain."""
        # ngspice drives a current source's current from its first node through the source to its second.
        if polarity == "n":
            first, second = node, ground
        elif polarity == "p":
            first, second = supply, node
        else:
            raise ValueError(f"polarity must be 'n' or 'p', not {polarity!r}")
        if not name.lower().startswith("i"):
            raise ValueError(f"an ngspice current source's name starts with 'i', not {name!r}")
        delay = max(self.delay, SMALLEST_DELAY)
        return (f"{name} {first} {second} "
                f"EXP(0 {self.i0:.9g} {delay:.9g} {self.tau_r:.9g} {delay:.9g} {self.tau_f:.9g})")


STANDARD = Strike(2.0e-3, 100e-12, 600e-12, 0)
