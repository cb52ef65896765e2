# ------------------------------------------------------------------
# training.py: ctypes front of the training library
# ------------------------------------------------------------------
"""train_run of build/sw/libtrain.so with Python callbacks.

The three callbacks take a register address, an address and a value, and
a count of 64-bit words to let pass. A callback cannot hand a Python
exception to C: the first one raised is kept, the C code sees a read of 0
from then on, and train() raises the kept exception once train_run returns.
"""

import ctypes
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT    = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "sw" / "libtrain.so"

WORD_BUDGET = 200_000
TRACE_ROWS  = 256

STATUS_NAMES = {
    0:  "trained",
    -1: "no eye",
    -2: "register fault",
    -3: "word budget",
    -4: "not in train",
    -5: "unverified",
    -6: "argument",
}

READ_FUNCTION  = ctypes.CFUNCTYPE(ctypes.c_uint32, ctypes.c_uint32)
WRITE_FUNCTION = ctypes.CFUNCTYPE(None, ctypes.c_uint32, ctypes.c_uint32)
WAIT_FUNCTION  = ctypes.CFUNCTYPE(None, ctypes.c_uint32)


class TrainResult(ctypes.Structure):
    _fields_ = [("status", ctypes.c_int32), ("boost", ctypes.c_uint32),
                ("h1", ctypes.c_uint32), ("words", ctypes.c_uint32),
                ("trim_shift", ctypes.c_int32), ("trace_length", ctypes.c_uint32),
                ("trace", (ctypes.c_int32 * 4) * TRACE_ROWS)]


@dataclass(frozen=True)
class TrainingResult:
    """status 0 when trained; trace rows are boost, h1 low, h1 high, score."""
    status: int
    boost: int
    h1: int
    words: int
    trim_shift: int
    trace: np.ndarray

    @property
    def trained(self):
        return self.status == 0

    @property
    def status_name(self):
        return STATUS_NAMES.get(self.status, f"status {self.status}")


def load(path=LIBRARY):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is not built (make sw)")
    library = ctypes.CDLL(str(path.resolve()))
    library.train_run.restype = ctypes.c_int
    library.train_run.argtypes = [READ_FUNCTION, WRITE_FUNCTION, WAIT_FUNCTION,
                                  ctypes.POINTER(TrainResult)]
    return library


def train(read, write, wait, library=None):
    """Run the training through read(address), write(address, value) and wait(words)."""
    library = load() if library is None else library
    failures = []

    def guarded_read(address):
        if failures:
            return 0
        try:
            return int(read(int(address))) & 0xFFFFFFFF
        except Exception as error:
            failures.append(error)
            return 0

    def guarded_write(address, value):
        if failures:
            return
        try:
            write(int(address), int(value))
        except Exception as error:
            failures.append(error)

    def guarded_wait(words):
        if failures:
            return
        try:
            wait(int(words))
        except Exception as error:
            failures.append(error)

    # The callback objects must outlive the call.
    callbacks = (READ_FUNCTION(guarded_read), WRITE_FUNCTION(guarded_write),
                 WAIT_FUNCTION(guarded_wait))
    result = TrainResult()
    returned = library.train_run(*callbacks, ctypes.byref(result))
    if failures:
        raise failures[0]
    if returned != result.status:
        raise RuntimeError(f"train_run returned {returned}, result holds {result.status}")
    if result.trace_length > TRACE_ROWS:
        raise RuntimeError(f"trace length {result.trace_length} over {TRACE_ROWS} rows")

    trace = np.array([list(result.trace[row]) for row in range(result.trace_length)],
                     dtype=np.int32).reshape(-1, 4)
    return TrainingResult(status=result.status, boost=result.boost, h1=result.h1,
                          words=result.words, trim_shift=result.trim_shift, trace=trace)


def train_registers(registers, library=None):
    """Training through a register model with read, write and wait."""
    return train(registers.read, registers.write, registers.wait, library)
