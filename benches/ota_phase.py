#!/usr/bin/env python3
import sys
from pathlib import Path

# signoff runs this with the system python3 from the project's root, where borlap is not installed.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from borlap.analysis.phase_loop import main  # noqa: E402

sys.exit(main())
