"""Build into a temporary folder beside the output and move it into place only when the
build finished: an interrupted or failed build never leaves a half-written output."""
from __future__ import annotations

import os
import shutil
import tempfile
from contextlib import contextmanager
from pathlib import Path


@contextmanager
def staged(final: Path):
    """Yield a temporary folder; on success it replaces `final` whole, on failure it is
    removed (or kept as .failed-NAME beside it when TEDAC_KEEP_FAILED is set)."""
    final = Path(final).resolve()
    final.parent.mkdir(parents=True, exist_ok=True)
    tmp = Path(tempfile.mkdtemp(prefix=f".{final.name}.", dir=final.parent))
    try:
        yield tmp
    except BaseException:
        if os.environ.get("TEDAC_KEEP_FAILED"):
            keep = final.parent / f".failed-{final.name}"
            shutil.rmtree(keep, ignore_errors=True)
            tmp.rename(keep)
        else:
            shutil.rmtree(tmp, ignore_errors=True)
        raise
    if final.exists():
        shutil.rmtree(final)
    tmp.rename(final)
