"""Akarel measurement code and datasheet plots."""
