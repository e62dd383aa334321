import sys

from weal.cli import main

sys.exit(main())
