import sys
from pathlib import Path

# plain pytest puts tests/ on the path, not the repository root
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
