import math

import numpy as np

from .record import ExtractionError

RESAMPLE_STEP = 10e-12
PERIOD_SLACK = 0.02
NEIGHBOURHOOD_BINS = 2

# Spans within this fraction of a period below a whole count are taken as whole, because
# wrdata prints time to nine digits only.
_ROUNDING = 1e-6


class Frame:
    """The last whole periods of a record, resampled onto a uniform grid."""

    def __init__(self, record, period, step=RESAMPLE_STEP, slack=PERIOD_SLACK):
        if not period > 0:
            raise ExtractionError(f"period must be positive, got {period}")
        self.source = record.source
        self.period = period

        # whole periods
        ratio = record.span / period
        periods = math.floor(ratio + _ROUNDING)
        if periods < 1:
            raise ExtractionError(
                f"{self.source}: record spans {record.span * 1e9:.4f} ns, shorter than one "
                f"{period * 1e9:g} ns period (truncated?)")
        excess = ratio - periods
        if excess > slack:
            # ngspice saves from the first step at or after tstart, so a deck that starts
            # saving exactly on a period boundary comes out just short
            hint = " (start saving slightly earlier)" if excess > 1 - slack else ""
            raise ExtractionError(
                f"{self.source}: record spans {record.span * 1e9:.4f} ns, {periods} periods of "
                f"{period * 1e9:g} ns plus {excess:.1%} of a period (at most {slack:.0%} allowed){hint}")
        self.periods = periods
        self.length = periods * period

        # uniform grid over the last periods
        self.count = max(1, round(self.length / step))
        self.step = self.length / self.count
        self.stop = float(record.time[-1])
        self.start = self.stop - self.length
        grid = self.start + self.step * np.arange(self.count)
        self.samples = {name: np.interp(grid, record.time, values) for name, values in record.columns.items()}
        self._spectra = {}

    def _values(self, name):
        try:
            return self.samples[name]
        except KeyError:
            raise ExtractionError(f"{self.source}: no column {name!r}") from None

    def spectrum(self, name):
        """Peak amplitude of every line from DC to Nyquist, bin spacing 1/length."""
        if name not in self._spectra:
            lines = np.abs(np.fft.rfft(self._values(name))) / self.count
            lines[1:] *= 2
            if self.count % 2 == 0:
                lines[-1] /= 2
            self._spectra[name] = lines
        return self._spectra[name]

    def bin(self, frequency):
        cycles = frequency * self.length
        index = round(cycles)
        if abs(cycles - index) > 1e-6:
            raise ExtractionError(
                f"{self.source}: {frequency / 1e6:g} MHz is off the bins of a {self.length * 1e9:g} ns window "
                f"({cycles:.4f} cycles)")
        if index < 1 or index >= self.count // 2:
            raise ExtractionError(
                f"{self.source}: {frequency / 1e6:g} MHz is outside 0 to {0.5 / self.step / 1e6:g} MHz")
        return index

    def amplitude(self, name, frequency):
        return float(self.spectrum(name)[self.bin(frequency)])

    def mean(self, name):
        return float(np.mean(self._values(name)))

    def check_tones(self, name, frequencies, width=NEIGHBOURHOOD_BINS):
        """Refuse unless each tone is the strongest line within width bins of its own.

        The other tones of the set and DC are left out of each comparison.
        """
        lines = self.spectrum(name)
        indices = [self.bin(frequency) for frequency in frequencies]
        for frequency, index in zip(frequencies, indices):
            neighbours = [j for j in range(index - width, index + width + 1)
                          if 1 <= j < lines.size and j not in indices]
            if not neighbours:
                continue
            strongest = max(neighbours, key=lambda j: lines[j])
            if lines[strongest] >= lines[index]:
                raise ExtractionError(
                    f"{self.source}: {name} has its strongest line near {frequency / 1e6:g} MHz at "
                    f"{strongest / self.length / 1e6:g} MHz ({db(lines[strongest]):.1f} dBV against "
                    f"{db(lines[index]):.1f} dBV): tone off its bin")


def db(amplitude):
    """Amplitude in dB, -inf for zero."""
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(amplitude))
