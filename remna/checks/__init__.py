"""Layout checks of the project."""
