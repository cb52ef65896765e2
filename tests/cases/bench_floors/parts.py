# ------------------------------------------------------------------
# parts.py: deck-parts module of the floor check's bad case
# ------------------------------------------------------------------
import helpers


def deck():
    # same floor, inside a function
    import sweeps
    return helpers.figure(), sweeps
