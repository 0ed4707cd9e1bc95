"""Settled output and steady-state stress of a chain run (see spotbiaslib.checks.steady)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from spotbiaslib.checks.steady import main  # noqa: E402

sys.exit(main())
