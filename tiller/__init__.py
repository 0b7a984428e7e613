"""Measurements and the loop model of the TILLER harvester."""
