# ------------------------------------------------------------------
# logic_standin.py: behavioural lane for the logic harness tests
# ------------------------------------------------------------------
"""Behavioural lane with Lane's interface, for the logic harness tests only."""

import numpy as np

TRIM_STEP_MV      = 2.0
THRESHOLD_STEP_MV = 2.4
NOISE_MV          = 1.0


def prbs_bits(pattern, count, state):
    """count bits of PRBS7 or PRBS31 after the history `state` (list, oldest first)."""
    short, long = (6, 7) if pattern == "prbs7" else (28, 31)
    bits = list(state)
    for _ in range(count):
        bits.append(bits[-short] ^ bits[-long])
    return bits[len(state):], bits[-31:]


class StandinLane:
    def __init__(self, offsets_mv=(0.0, 0.0, 0.0, 0.0), rotation=5, seed=1, eye_open=True):
        self.offsets_mv = offsets_mv
        self.rotation = rotation
        self.random = np.random.default_rng(seed)
        self.eye_open = eye_open
        self.settings = dict(boost=0, h1=0, trims=(32, 32, 32, 32), cal=0, force=0,
                             force_sel=(0, 0), div_reset=1, idle=0, pattern="prbs7")
        self.history = [1] * 31
        self.position = 0
        self.injected = set()
        self.set_calls = 0

    def set(self, **settings):
        unknown = set(settings) - set(self.settings)
        if unknown:
            raise TypeError(f"unknown settings {sorted(unknown)}")
        was_held = self.settings["div_reset"]
        self.settings.update(settings)
        self.set_calls += 1
        if was_held and not self.settings["div_reset"]:
            self.position = 0
            self.history = [1] * 31
            _, self.history = prbs_bits(self.settings["pattern"], self.rotation, self.history)

    def inject_errors(self, positions):
        """Position 0 is data[0] of the next word, as in Lane."""
        self.injected.update(self.position + int(position) for position in positions)

    def decision(self, comparator, level_mv, count):
        settings = self.settings
        threshold = settings["h1"] * THRESHOLD_STEP_MV * (1 if comparator % 2 == 0 else -1)
        trim = (settings["trims"][comparator] - 32) * TRIM_STEP_MV
        noise = self.random.normal(0.0, NOISE_MV, count)
        return (level_mv + self.offsets_mv[comparator] + trim - threshold + noise) > 0

    def words(self, count):
        settings = self.settings
        if settings["div_reset"]:
            return np.zeros(0, dtype=np.uint32)
        total = 32 * count
        sent, self.history = prbs_bits(settings["pattern"], total, self.history)
        sent = np.array(sent, dtype=np.int64)
        if settings["cal"] or settings["idle"]:
            level = np.zeros(total)
        else:
            level = np.where(sent == 1, 150.0, -150.0)
        bits = np.zeros(total, dtype=np.int64)
        for half in (0, 1):
            index = np.arange(half, total, 2)
            if settings["force"]:
                comparator = 2 * half + 1 - settings["force_sel"][half]
                bits[index] = self.decision(comparator, level[index], index.size)
            elif self.eye_open:
                bits[index] = sent[index]
            else:
                bits[index] = self.random.integers(0, 2, index.size)
        for position in list(self.injected):
            if self.position <= position < self.position + total:
                bits[position - self.position] ^= 1
                self.injected.discard(position)
        self.position += total
        weights = (1 << np.arange(32, dtype=np.uint64))
        words = (bits.reshape(count, 32).astype(np.uint64) * weights).sum(axis=1)
        return words.astype(np.uint32)
