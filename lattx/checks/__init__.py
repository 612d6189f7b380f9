"""Layout checks of lattx."""
