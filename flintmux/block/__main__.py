import sys

from flintmux.block.flow import main

sys.exit(main())
