"""``python -m stscl.flow [big N CL]``: the block flow (:mod:`stscl.flow.run`)."""
import sys

from stscl.flow.run import main

sys.exit(main(sys.argv[1:]))
