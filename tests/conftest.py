import sys
from pathlib import Path

# bench scripts import each other by bare name
BENCHES = Path(__file__).resolve().parent.parent / "benches"
if str(BENCHES) not in sys.path:
    sys.path.insert(0, str(BENCHES))
