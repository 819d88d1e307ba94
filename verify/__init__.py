"""Verification drivers: one small API per tool, each run leaving its script and log in its run folder."""
