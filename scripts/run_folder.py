"""Where a bench's post script finds the files of its run: signoff's run folder."""

import os
from pathlib import Path


def resolve(name, error):
    """name itself if absolute, else name inside $SIGNOFF_DIR; error is raised when that is unset."""
    path = Path(name)
    if path.is_absolute():
        return path
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise error(f"SIGNOFF_DIR is not set, so {name} cannot be found")
    return Path(folder) / path
