"""Comdaf measurement and trim code."""
