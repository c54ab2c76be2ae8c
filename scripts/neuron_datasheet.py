"""Neuron datasheet tables."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from block_datasheet import Block  # noqa: E402

NEURON = Block("neuron", "leaky integrate-and-fire neuron")
MARKER, write, main = NEURON.marker, NEURON.write, NEURON.main

if __name__ == "__main__":
    sys.exit(main())
