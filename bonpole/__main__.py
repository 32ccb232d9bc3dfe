import sys

from bonpole.cli import main

sys.exit(main())
