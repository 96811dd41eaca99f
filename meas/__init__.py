class MeasureError(Exception):
    """A figure that cannot be trusted, raised instead of returning a value."""
