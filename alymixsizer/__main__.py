# ==============================================================================
# __main__.py    Entry point for python -m alymixsizer
# ==============================================================================

import sys

from .cli import main

sys.exit(main())
