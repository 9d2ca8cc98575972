import sys

from drive_couple.cli import main

sys.exit(main())
