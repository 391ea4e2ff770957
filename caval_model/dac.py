# DAC transfer function

from functools import cached_property

import numpy as np

from . import buffer, linearity, noise, postfilter, string, tree

LOW = 0.75
LSB = 0.25 / 1024


class Model:
    """Output of the DAC at each code from one set of block parameters."""

    def __init__(self, parameters, added=0.0, tub=0.0, ends=None):
        """added: resistance in each unit's step beyond the block run's, such as the drawn jumps.
        tub: current in A from the tree's deep n-well on tap 1024 into its p-well on tap 0.
        ends: resistances below tap 0 and above tap 1024 in place of the block run's, such as a trim's.
        """
        self.parameters = parameters
        self.units = parameters.units + added
        self.bottom, self.top = parameters.ends if ends is None else ends
        self.tub = tub

    @cached_property
    def levels(self):
        """Unloaded taps from the unit values and the ladder's ends."""
        return string.levels(self.units, self.bottom, self.top, self.parameters.reference)

    @cached_property
    def transfer_resistance(self):
        return string.transfer(self.units, self.bottom, self.top)

    def drawn(self, code):
        """Currents drawn from taps 0..1024 by the tree's junctions and tub, and the buffer's input."""
        p = self.parameters
        currents = tree.leakage_drawn(code, self.levels, p.leakage("signal"), p.leakage("nwell"), p.leakage("pwell"))
        currents[code] += p.input_current(self.levels[code])
        currents[-1] += self.tub
        currents[0] -= self.tub
        return currents

    def taps(self, code):
        """Tap voltages with the tree and the buffer on the string."""
        return self.levels - self.transfer_resistance @ self.drawn(code)

    def stages(self, codes):
        """Selected tap, tree output, buffer output and pin voltage at each code."""
        p = self.parameters
        codes = np.atleast_1d(codes)
        tap = np.array([self.taps(code)[code] for code in codes])
        pair = p.leakage("signal")(tap) / tree.PAIRS_PER_CELL
        selected = tap - tree.path_drop(p.leakage("path")(tap), p.input_current(tap), pair)
        buffered = buffer.output(selected, p.buffer_coefficients)
        return tap, selected, buffered, buffered * postfilter.divider(p.filter_resistance)

    def output(self, codes):
        return self.stages(codes)[-1]

    def inl(self, codes=linearity.CODES):
        """INL at the codes, endpoint fit over the same codes."""
        return linearity.endpoint_inl(self.output(codes), codes)

    def offset_and_gain(self):
        """Untrimmed offset at code 0 in V and gain error against 0.750 V + code x 244.14 uV."""
        first, last = self.output([0, linearity.TOP_CODE])
        return first - LOW, (last - first) / (linearity.TOP_CODE * LSB) - 1

    def noise_density(self, code, frequency):
        """Density at the pin in V^2/Hz: string, tree path and buffer through the filter, and the filter's own."""
        p = self.parameters
        thevenin = string.thevenin(self.units, self.bottom, self.top)[code]
        path = p.leakage("path")(self.levels[code])
        white, flicker = self.buffer_noise
        source = noise.thermal(thevenin + path, p.temperature) + noise.amplifier(frequency, white, flicker)
        return noise.pin_density(frequency, source, p.filter_resistance, p.capacitance, p.temperature)

    @cached_property
    def buffer_noise(self):
        """White and 1 Hz flicker densities of the bias and buffer, referred to the buffer's input."""
        return noise.fit_amplifier(self.parameters.noise[:, 0], self.parameters.noise[:, 1])

    def noise(self, code=512):
        """rms at the pin from 1 Hz to 10 MHz."""
        frequency = noise.band()
        return noise.rms(frequency, self.noise_density(code, frequency))
