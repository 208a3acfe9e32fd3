"""python3 -m ucpad.extract [CELL ...]: the extraction stage without the package's cli."""

import sys

from .stage import main

sys.exit(main())
