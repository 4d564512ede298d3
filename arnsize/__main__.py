import sys

from arnsize.cli import main

sys.exit(main())
