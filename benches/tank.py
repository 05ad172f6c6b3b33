"""Tank tuning bench on the block alone"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import osc, spice  # noqa: E402

if __name__ == "__main__":
    try:
        osc.main(tank=True)
    except (spice.SimulationError, ValueError) as error:
        spice.progress(f"tank failed: {error}")
        sys.exit(1)
