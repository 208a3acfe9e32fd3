"""Extraction stage: Magic flat copy, RC and C-only netlists.

extract(cell, out_dir, kit=None) runs it for one cell; main_extract(cells, build) for the
command line.
"""

from .magic import ExtractError
from .check import CheckError, C_REL_LIMIT
from .stage import extract, main_extract

__all__ = ["extract", "main_extract", "ExtractError", "CheckError", "C_REL_LIMIT"]
