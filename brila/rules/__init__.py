# ==========================================================================
# __init__.py  the project's own layout rules
# ==========================================================================
"""Structure, latch-up and wide-line spacing rules read from GDS files."""

from brila.rules.latchup import LatchupError
from brila.rules.spacing import SpacingError
from brila.rules.structure import (Finding, Result, StructureError, check, missing_dummies,
                                   missing_rings)

# Each measurement refuses a file with its own error type.
ERRORS = (StructureError, LatchupError, SpacingError)

__all__ = ["ERRORS", "Finding", "LatchupError", "Result", "SpacingError", "StructureError",
           "check", "missing_dummies", "missing_rings"]
