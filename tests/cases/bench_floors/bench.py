# ------------------------------------------------------------------
# bench.py: top-floor module of the floor check's bad case
# ------------------------------------------------------------------
import parts
from sweeps import WIDTH


def main():
    return parts.deck(), WIDTH
