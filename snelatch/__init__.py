"""Sizing, generation and layout of the SAR back end's latched comparator."""
