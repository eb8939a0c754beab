"""Verification stage: DRC in placement contexts, extraction, LVS."""
