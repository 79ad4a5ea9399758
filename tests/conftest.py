import sys
from pathlib import Path

# Appended, so that a kazdel already on the path (a scratch copy on PYTHONPATH) is the one tested. It is
# imported here, before the datasheet's table script puts the project's root first on the path.
sys.path.append(str(Path(__file__).resolve().parent.parent))
import kazdel  # noqa: E402,F401
