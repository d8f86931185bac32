import sys

from flintmux.char.core import main

sys.exit(main())
