"""Which written Liberty groups OpenSTA reads, found by timing each arc alone with every group perturbed in turn."""
