"""Grats: sizing, generation and sign-off of an analog crosspoint tile."""
