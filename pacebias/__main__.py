"""Command line entry"""

from pacebias.cli import main

raise SystemExit(main())
