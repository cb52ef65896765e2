# ------------------------------------------------------------------
# unplaced.py: module of the floor check's bad case without a floor
# ------------------------------------------------------------------
import parts

DECK = parts.deck
