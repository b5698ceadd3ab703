import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "layout"))
import placement as search  # noqa: E402


def placement():
    return search.arrange([profile for name, profile in search.search_shapes() if name != "xy saddle"])
