# ------------------------------------------------------------------
# sweeps.py: deck-parts module of the floor check's bad case
# ------------------------------------------------------------------
import numpy as np

WIDTH = np.ones(2)
