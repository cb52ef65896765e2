# ------------------------------------------------------------------
# helpers.py: bottom-floor module of the floor check's bad case
# ------------------------------------------------------------------


def figure():
    # upward, inside a function
    from bench import main
    return main
