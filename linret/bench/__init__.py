"""Bench runs."""
