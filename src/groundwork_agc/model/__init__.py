"""Loop model of the linear-in-dB AGC"""

from dataclasses import dataclass, replace
import math


@dataclass(frozen=True)
class Loop:
    """Loop parameters in SI units, by default the paper's (Fig. 5)."""

    vt: float = 0.6
    vref: float = 0.24
    gm: float = 1e-3
    c: float = 2e-12
    alpha: float = 0.1
    m: float = 0.9
    a: float = 1e-3
    source: float = math.inf    # largest current into C, that raises the gain
    sink: float = math.inf      # largest current out of C

    def current(self, error):
        """Transconductor output for an input ERROR (Vref less the detector), held inside its limits."""
        return min(max(self.gm * error, -self.sink), self.source)

    @property
    def omega_gm(self):
        return self.gm / self.c

    @property
    def tau(self):
        """Large-signal loop time constant VT/(omega_gm Vref)."""
        return self.vt / (self.omega_gm * self.vref)

    @property
    def settled(self):
        """Control voltage that holds the output at Vref for the amplitude A."""
        return self.vt * math.log(self.vref / (self.alpha * self.a))

    def with_tau(self, tau):
        """The same loop with gm moved so that its time constant is TAU."""
        return replace(self, gm=self.gm * self.tau / tau)


PAPER = Loop()
