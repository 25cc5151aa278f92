"""Cupwell cell library tools."""
