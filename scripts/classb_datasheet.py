"""Class-B mirror datasheet tables."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from block_datasheet import Block  # noqa: E402

CLASSB = Block("classb", "class-B mirror")
MARKER, write, main = CLASSB.marker, CLASSB.write, CLASSB.main

if __name__ == "__main__":
    sys.exit(main())
