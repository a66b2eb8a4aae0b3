"""FAITE measurement and model scripts."""
