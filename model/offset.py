"""Offset against trim code, referred to the shunt.

    offset(code) = offset(32) + scale x (W(code) - W(32)),   W(code) = sum of d_k w_k

The bit weights w_k come from held operating points. While chopping, the switched gate
capacitance raises the noise gain, so every offset injected after the output chopper (the DAC
included) is larger by the running scale, which a running transient measures.
"""

from dataclasses import dataclass

BITS = 6
CODES = 2 ** BITS
MIDDLE = 32


class ModelError(RuntimeError):
    pass


def code_bits(code):
    if not 0 <= code < CODES or int(code) != code:
        raise ModelError(f"code {code} is outside 0 to {CODES - 1}")
    return [(int(code) >> bit) & 1 for bit in range(BITS)]


@dataclass(frozen=True)
class OffsetModel:
    weights: tuple          # V at the shunt per bit, held
    offset_middle: float    # V at the shunt, running, at code 32
    scale: float = 1.0      # running over held DAC effect

    def __post_init__(self):
        if len(self.weights) != BITS:
            raise ModelError(f"{len(self.weights)} bit weights, {BITS} needed")

    def dac(self, code):
        """Held DAC contribution at a code; a half code (31.5) is the mean of its neighbours."""
        if code == MIDDLE - 0.5:
            return (self.dac(MIDDLE - 1) + self.dac(MIDDLE)) / 2
        return sum(bit * weight for bit, weight in zip(code_bits(code), self.weights))

    def offset(self, code):
        return self.offset_middle + self.scale * (self.dac(code) - self.dac(MIDDLE))

    def step(self):
        """Mean running step across the range."""
        return self.scale * (self.dac(CODES - 1) - self.dac(0)) / (CODES - 1)

    def range(self):
        """Smaller end of the running DAC range about its zero-current point 31.5."""
        zero = self.dac(MIDDLE - 0.5)
        return self.scale * min(abs(self.dac(CODES - 1) - zero), abs(self.dac(0) - zero))


def running_scale(weights, code_a, offset_a, code_b, offset_b):
    """Running scale from two running offsets at different codes."""
    held = OffsetModel(tuple(weights), 0.0)
    change = held.dac(code_b) - held.dac(code_a)
    if change == 0:
        raise ModelError(f"codes {code_a} and {code_b} have the same held DAC value")
    scale = (offset_b - offset_a) / change
    if not 0.5 < scale < 5:
        raise ModelError(f"running scale {scale:.3g} is outside 0.5 to 5, so a run is suspect")
    return scale
