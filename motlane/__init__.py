"""Motlane measurement, trim and bench code."""
