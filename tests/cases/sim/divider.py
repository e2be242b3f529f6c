# Divider bench post script

import os
import sys

path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "half.dat")
try:
    with open(path) as handle:
        half = float(handle.read().split("=")[1])
except (OSError, IndexError, ValueError) as problem:
    print(f"divider.py: {path}: {problem}", file=sys.stderr)
    sys.exit(1)
print(f"twice = {2 * half:.6g}")
