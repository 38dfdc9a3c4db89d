"""Entry point of python -m linret."""
import sys

from .cli import main

sys.exit(main())
