import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# project root first, so the model package wins over benches/model.py
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
