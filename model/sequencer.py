from dataclasses import dataclass

CLOCK = 1e-6   # sb_seq's clock period, s
COUNT_MAX = 255  # pw, gap, pdis and sdis are 8-bit counts


@dataclass(frozen=True)
class Timing:
    """sb_seq's sequence in clock cycles, registered at an accepted start: the armed cycle, CATH
    (pw), GAP (gap), the anodic phase (pw cycles of DISCH and BRIDGE together), PASSIVE (one open
    cycle, then pdis) and SHORT (sdis). IDLE, with both LO switches closed, fills the rest of the
    pulse period."""
    pw: int = 50
    gap: int = 10
    pdis: int = 5
    sdis: int = 5

    def __post_init__(self):
        for name in ("pw", "gap", "pdis", "sdis"):
            value = getattr(self, name)
            if not isinstance(value, int) or not 0 <= value <= COUNT_MAX:
                raise ValueError(f"{name} must be a count of 0..{COUNT_MAX} cycles, not {value!r}")
        if self.pw == 0:
            raise ValueError("pw = 0 starts nothing (the sequencer flags cfg_err)")

    @property
    def armed(self):
        return CLOCK

    @property
    def phase(self):
        return self.pw * CLOCK

    @property
    def interphase(self):
        return self.gap * CLOCK

    @property
    def passive(self):
        return (1 + self.pdis) * CLOCK

    @property
    def short(self):
        return self.sdis * CLOCK

    @property
    def busy(self):
        """From START's armed cycle to the end of SHORT."""
        return self.armed + 2 * self.phase + self.interphase + self.passive + self.short

    def idle(self, rate):
        """IDLE between the end of SHORT and the next armed cycle at `rate` pulse pairs a second."""
        if not rate > 0:
            raise ValueError(f"the rate must be positive, not {rate!r}")
        rest = 1 / rate - self.busy
        if rest < 0:
            raise ValueError(f"{rate:g} pairs a second leave no time: a pair takes {self.busy * 1e6:g} us")
        return rest
