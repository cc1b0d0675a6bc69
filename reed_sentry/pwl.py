"""Piecewise-linear source waveforms built step by step, for generated decks."""


def _level(level):
    """A number, or a tuple that names a level known only when the deck runs."""
    return level if isinstance(level, tuple) else float(level)


class Wave:
    """A PWL waveform that starts at a level and is extended segment by segment.

    Times are in seconds. Each method returns the time at which its segment
    ends, so a caller can keep that time as a measurement window.
    """

    def __init__(self, level=0.0):
        self.points = [(0.0, _level(level))]

    @property
    def end(self):
        return self.points[-1][0]

    @property
    def level(self):
        return self.points[-1][1]

    def to(self, level, duration):
        if duration <= 0:
            raise ValueError(f"a segment needs a positive duration, got {duration}")
        self.points.append((self.end + duration, _level(level)))
        return self.end

    def hold_until(self, time):
        if time < self.end:
            raise ValueError(f"hold until {time} lies before the end of the wave, {self.end}")
        if time > self.end:
            self.points.append((float(time), self.level))
        return self.end

    def step(self, level, edge=10e-9):
        return self.to(level, edge)

    def ramp(self, level, rate):
        """Straight line to level at rate (V/s, a magnitude)."""
        if rate <= 0:
            raise ValueError(f"rate must be positive, got {rate}")
        return self.to(level, abs(level - self.level) / rate)

    def spice(self):
        return "pwl(" + " ".join(f"{time:.9g} {level:.6g}" for time, level in self.points) + ")"


def clock(first_edge, period, last_edge, high, edge=10e-9):
    """PWL of a clock with rising edges from first_edge to last_edge, 50% duty."""
    if last_edge < first_edge or period <= 4 * edge:
        raise ValueError("clock needs last_edge >= first_edge and a period above four edges")
    wave = Wave(0.0)
    time = first_edge
    while time <= last_edge + 1e-12:
        wave.hold_until(time)
        wave.to(high, edge)
        wave.hold_until(time + 0.5 * period)
        wave.to(0.0, edge)
        time += period
    return wave
