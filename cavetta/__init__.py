"""Cavetta: footed domino standard cells for SKY130 (sky130hs rows)."""
