# ------------------------------------------------------------------
# __init__.py: link model of the receiver lane
# ------------------------------------------------------------------
"""Link model of the receiver lane: block measurements, equations, lane."""
