"""OMERA receive lane: bench, channel and measurement code."""
