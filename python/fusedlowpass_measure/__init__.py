"""Measurements on the records that the fusedlowpass benches write with ngspice's wrdata."""
