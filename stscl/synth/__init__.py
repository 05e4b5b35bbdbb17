"""RTL synthesis onto the STSCL cells: ``python -m stscl.synth`` (see :mod:`stscl.synth.run`)."""
