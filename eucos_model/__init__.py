"""Behavioural model of EUCOS, fitted to block runs of the transistors."""
