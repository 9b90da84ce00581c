"""OMERA link model."""
