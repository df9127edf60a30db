"""What the user reads: Liberty per cell and merged, reports and histograms."""
