"""Measurement benches that signoff runs as commands."""
