"""Module entry point"""

import sys

from emrix.cli import main

sys.exit(main())
