"""ngspice runs through the pool and the cache, and the per-sample tables they fill."""
