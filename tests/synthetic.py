"""Pixels made of formulas, for the searches"""

from pixelbench.search import LateDecision, PixelSearch


class SyntheticPixel(PixelSearch):
    """Threshold linear in dvth, the trim code and the leakage; fires at or above it.

    gain is electrons per volt of dvth, step electrons per trim code
    (negative for a reversed DAC) and leakage_shift electrons per ampere.
    """

    name = "synthetic"

    def __init__(self, offset=300.0, gain=40e3, step=50.0, leakage_gain=0.0, latency=0.0, **params):
        super().__init__(**params)
        self.latency = latency
        self.window = 200e-9
        self.offset = offset
        self.gain = gain
        self.step = step
        self.leakage_gain = leakage_gain
        self.tests = 0

    def threshold_at(self, dvth, trim, ileak):
        return self.offset + self.gain * dvth + self.step * (trim - 16) + self.leakage_gain * ileak

    def decide(self, charge, params):
        """Fires at or above the threshold, and each firing comes after the fixed latency."""
        self.tests += 1
        fires = charge >= self.threshold_at(params["dvth"], params["trim"], params["ileak"])
        if fires and self.latency > 0.6 * self.window:
            raise LateDecision(f"fired {self.latency * 1e9:.0f} ns late", fires=True)
        return fires

    def delay(self, charge, **overrides):
        threshold = self.threshold_at(**dict(self.params, **overrides))
        return 5e-9 + 20e-9 * threshold / charge

    def time_over_threshold(self, charge, **overrides):
        params = dict(self.params, **overrides)
        threshold = self.threshold_at(**params)
        discharge = (30e-9 - params["ileak"]) / 2
        return (charge - threshold) * 1.602e-19 / discharge
