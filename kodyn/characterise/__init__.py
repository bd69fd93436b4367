"""Cell characteriser."""
