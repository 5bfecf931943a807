"""Measurement and production-trim code of the HURLA converter."""
