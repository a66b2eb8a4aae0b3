"""FAITE analog chain model."""
