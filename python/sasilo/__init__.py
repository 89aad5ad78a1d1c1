"""Measurements and tables for the sasilo injection-locked frequency doubler."""
