"""Akarel measurement code and behavioural model."""
