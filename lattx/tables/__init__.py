"""Device and stage tables of the transistor-level and stage cells."""
