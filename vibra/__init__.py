"""vibra-invert measurement scripts and behavioural model."""
