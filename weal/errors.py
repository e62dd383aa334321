class WealError(Exception):
    """A failure that the command line reports in one line, with nothing written."""
