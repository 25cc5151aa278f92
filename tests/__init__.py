"""Cupwell unit tests."""
