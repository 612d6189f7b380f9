"""Layout primitives of lattx."""
