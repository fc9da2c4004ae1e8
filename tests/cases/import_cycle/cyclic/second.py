# ==============================================================================
# second.py    Imports first back inside a function
# ==============================================================================

def scale():
    return 1.0


def doubled():
    from .first import gain

    return gain()
