import sys

from stscl.synth.run import main

sys.exit(main(sys.argv[1:]))
