"""PRBS photocurrent stimulus."""

BIT_PERIOD = 4e-9
EDGE_TIME = 200e-12
PRBS7_PERIOD = 127


class StimulusError(ValueError):
    """A stimulus plan that can't be written."""


def prbs7(count, skip=0):
    """Return ``count`` bits of PRBS7 (x^7 + x^6 + 1) after ``skip`` bits.

    The register starts at all ones and each output bit is
    x[n] = x[n-6] xor x[n-7], so the sequence opens with seven ones and six
    zeros and repeats every 127 bits.
    """
    if count < 0 or skip < 0:
        raise StimulusError("PRBS7 count and skip must not be negative")
    history = [1] * 7
    bits = []
    for index in range(skip + count):
        if index < 7:
            bit = 1
        else:
            bit = history[-6] ^ history[-7]
            history = history[1:] + [bit]
        if index >= skip:
            bits.append(bit)
    return bits


def parse_pattern(text):
    """Turn a pattern into bits: 'prbs7/COUNT', 'prbs7/COUNT/SKIP' or '0110...'."""
    text = text.strip()
    if text.startswith("prbs7/"):
        fields = text.split("/")[1:]
        if len(fields) not in (1, 2) or not all(field.isdigit() for field in fields):
            raise StimulusError(f"pattern '{text}': expected prbs7/COUNT or prbs7/COUNT/SKIP")
        count = int(fields[0])
        skip = int(fields[1]) if len(fields) == 2 else 0
        return prbs7(count, skip)
    if text and set(text) <= {"0", "1"}:
        return [int(character) for character in text]
    raise StimulusError(f"pattern '{text}': expected prbs7/COUNT[/SKIP] or a string of 0 and 1")


def edge_corners(boundary, before, after, edge=EDGE_TIME):
    """The two PWL corners of a step at a bit boundary: the ramp is centred on
    the boundary, so its 50 % point falls on it."""
    return [(boundary - edge / 2, before), (boundary + edge / 2, after)]
