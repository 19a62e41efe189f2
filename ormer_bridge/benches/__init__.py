"""Benches: the ngspice runner, the readers of what ngspice writes, and each bench's figures."""
