import os
import shutil

import pytest

TOOLS = ("magic", "netgen", "klayout", "ngspice")


def have_tools() -> bool:
    return bool(os.environ.get("PDK_ROOT")) and all(shutil.which(t) for t in TOOLS)


needs_tools = pytest.mark.skipif(not have_tools(), reason="EDA tools or PDK_ROOT missing")
