"""Measurements of the KAZDEL delay channel."""
