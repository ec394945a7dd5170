class MeasureError(Exception):
    """Input that cannot give a trustworthy figure."""
