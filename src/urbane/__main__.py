# -----------------------------------------------------------------------------
# __main__.py   Runs the urbane command as python -m urbane
# -----------------------------------------------------------------------------

import sys

from .cli import main

sys.exit(main())
