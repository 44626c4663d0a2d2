"""Post scripts of the channel benches, run after each ngspice run."""
