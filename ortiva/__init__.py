"""Ortiva measurements."""
