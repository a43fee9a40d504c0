# Error types


class CheckError(Exception):
    """An input that is missing or cannot be read; the check fails."""
