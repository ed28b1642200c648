from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class RimtasError(Exception):
    """An error that the command line reports in one line, with a non-zero exit."""
