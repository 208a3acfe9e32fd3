"""`python3 -m ucpad`: the ucpad command line."""
import sys

from .cli import main

sys.exit(main())
