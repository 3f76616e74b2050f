import sys

from scrl.cli import main

sys.exit(main())
