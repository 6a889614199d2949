"""Quiescent-current trim."""
