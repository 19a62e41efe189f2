"""Studies of the clock driver: sweeps and comparisons run outside sign-off."""
