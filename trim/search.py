"""Production trim: binary search of the code on the offset model."""

from model.offset import BITS, CODES, ModelError


def search(model):
    """Code of least residual offset, found bit by bit from the most significant."""
    rising = model.offset(CODES - 1) > model.offset(0)
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        value = model.offset(trial)
        if (value <= 0) if rising else (value >= 0):
            code = trial
    if code < CODES - 1 and abs(model.offset(code + 1)) < abs(model.offset(code)):
        code += 1
    return code


def residual(model, code):
    return model.offset(code)


__all__ = ["ModelError", "search", "residual"]
